* Power stage

* One phase: drivers, hold, timeouts and switches
.subckt power_stage_phase VIN GND PH ENH SW

* Buffer the phase command
xpi1 pn PH VIN VIN sg13_hv_pmos w=32u l=0.5u ng=8       $ 0.1 pF on the 200 ohm source
xni1 pn PH GND GND sg13_hv_nmos w=16u l=0.6u ng=4
xpi2 p pn VIN VIN sg13_hv_pmos w=60u l=0.5u ng=12
xni2 p pn GND GND sg13_hv_nmos w=30u l=0.6u ng=6
xpi3 pl p VIN VIN sg13_hv_pmos w=60u l=0.5u ng=12
xni3 pl p GND GND sg13_hv_nmos w=30u l=0.6u ng=6

* Delay the high side turn-on past the low side turn-off and the rise
xph1 hd1 p VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
xph2 hd1 ENH VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
xnh1 hd1 p nh1 GND sg13_hv_nmos w=4u l=0.6u ng=1
xnh2 nh1 ENH GND GND sg13_hv_nmos w=4u l=0.6u ng=1
xph5 hd4 hd1 VIN VIN sg13_hv_pmos w=24u l=0.5u ng=6
xnh5 hd4 hd1 GND GND sg13_hv_nmos w=12u l=0.6u ng=3

* Time out the high side hold about 1 ns after the command
xph6 ht hd4 VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2        $ resets the timer within the off time
xnh6 ht hd4 GND GND sg13_hv_nmos w=1u l=0.6u ng=1        $ one narrow finger discharges the timer slowly
xch1 ht GND cap_cmim w=9u l=9u                            $ 120 fF, about 1 ns to the inverter threshold
xph10 hto ht VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2
xnh10 hto ht GND GND sg13_hv_nmos w=4u l=0.6u ng=1

* High side predriver, turn-on late and turn-off prompt
xph7 x p VIN VIN sg13_hv_pmos w=30u l=0.5u ng=6
xph8 x hd4 VIN VIN sg13_hv_pmos w=30u l=0.5u ng=6
xnh7 x p nx GND sg13_hv_nmos w=40u l=0.6u ng=8
xnh8 nx hd4 GND GND sg13_hv_nmos w=40u l=0.6u ng=8
xph9 dh x VIN VIN sg13_hv_pmos w=120u l=0.5u ng=24
xnh9 dh x GND GND sg13_hv_nmos w=80u l=0.6u ng=16

* High side gate, pull-down held until the switch node rises
xpg1 gp dh VIN VIN sg13_hv_pmos w=400u l=0.5u ng=80     $ turns the switch off, ungated
xng1 gp dh ng GND sg13_hv_nmos w=200u l=0.6u ng=40
xng2 ng SW GND GND sg13_hv_nmos w=400u l=0.6u ng=80     $ hold, gated by the switch node itself
xng3 ng hto GND GND sg13_hv_nmos w=60u l=0.6u ng=12     $ timeout path may be slow

* Arm the low side before the node falls, so that the node-gated pull-up times its turn-on
xpl1 ld1 pl VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
xpl2 ld1 ENH VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
xnl1 ld1 pl nl1 GND sg13_hv_nmos w=8u l=0.6u ng=2       $ e falls about 100 ps before the node
xnl2 nl1 ENH GND GND sg13_hv_nmos w=8u l=0.6u ng=2      $ 16u armed earlier but stopped the ff_hot run
xpl5 ld4 ld1 VIN VIN sg13_hv_pmos w=32u l=0.5u ng=8
xnl5 ld4 ld1 GND GND sg13_hv_nmos w=16u l=0.6u ng=4

* Time out the low side hold about 1 ns after the command
xpl10 lt ld4 VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2       $ resets the timer within the off time
xnl10 lt ld4 GND GND sg13_hv_nmos w=1u l=0.6u ng=1       $ one narrow finger discharges the timer slowly
xcl1 lt GND cap_cmim w=9u l=9u                            $ 120 fF, about 1 ns to the inverter threshold
xpl6 lt2 lt VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
xnl6 lt2 lt GND GND sg13_hv_nmos w=2u l=0.6u ng=1
xpl7 lton lt2 VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2
xnl7 lton lt2 GND GND sg13_hv_nmos w=4u l=0.6u ng=1

* Low side predriver, turn-on late and turn-off prompt
xpl8 e pl VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
xpl9 e ld4 VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8
xnl8 e pl ne GND sg13_hv_nmos w=80u l=0.6u ng=16
xnl9 ne ld4 GND GND sg13_hv_nmos w=80u l=0.6u ng=16

* Low side gate, pull-up held until the switch node falls
* The node-gated devices sit next to the gate, so the node between the two pull-up devices
* can only reach the gate once the node has fallen, never while the high side is on.
xpf3 pg e VIN VIN sg13_hv_pmos w=300u l=0.5u ng=60
xpf1 gn SW pg VIN sg13_hv_pmos w=400u l=0.5u ng=80      $ hold, its gate charge comes from the winding
xpf2 gn lton pg VIN sg13_hv_pmos w=100u l=0.5u ng=20    $ timeout path may be slow
xnf2 gn SW GND GND sg13_hv_nmos w=40u l=0.6u ng=8       $ keeps the gate low while the node is high
xnf1 gn e GND GND sg13_hv_nmos w=150u l=0.6u ng=30      $ turns the switch off, ungated

* Switches
xmp SW gp VIN VIN sg13_hv_pmos w=2500u l=0.4u ng=500    $ 1.9 ohm, below rated length for conduction loss
xmn SW gn GND GND sg13_hv_nmos w=1400u l=0.45u ng=280   $ 1.0 ohm, below rated length
.ends power_stage_phase

* Two phases, identical and mirrored
.subckt power_stage VIN GND PH1 PH2 ENH SW1 SW2
x1 VIN GND PH1 ENH SW1 power_stage_phase
x2 VIN GND PH2 ENH SW2 power_stage_phase
.ends power_stage
