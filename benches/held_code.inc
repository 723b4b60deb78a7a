* Sequencer pins held at the code

vbias biassrc 0 {vdd}
rbias biassrc bias_en 1k
vdrv drvsrc 0 {vdd}
rdrv drvsrc drv_en 1k
vb5 b5s 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vb4 b4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0s 0 {vdd * (code - 2 * floor(code / 2))}
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
