reference DAC levels at the programmable codes

vdd vddc 0 {vdd}
vref vrsrc 0 0.64
rref vrsrc vref 10
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac vddc 0 vref b5 b4 b3 b2 b1 b0 ref ref_dac
* error amplifier gate load
cload ref 0 50f

.control
op
let supply = v(vddc)
set supply = "$&supply"
foreach code 45 53 60
  let c = $code
  let bit = 0
  while bit < 6
    let level = floor(c / 2) * 2
    let value = (c - level) * $supply
    if bit = 0
      alter vb0 dc = $&value
    end
    if bit = 1
      alter vb1 dc = $&value
    end
    if bit = 2
      alter vb2 dc = $&value
    end
    if bit = 3
      alter vb3 dc = $&value
    end
    if bit = 4
      alter vb4 dc = $&value
    end
    if bit = 5
      alter vb5 dc = $&value
    end
    let c = floor(c / 2)
    let bit = bit + 1
  end
  op
  let err = (v(ref) - $code * 0.01) * 1000
  let vref_ua = -i(vref) * 1e6
  echo "ref_error_mv_$code = $&err"
  echo "vref_ua = $&vref_ua"
end
.endc
.end
