power stage hard switched in overload, high-side turn-on by the timeout

.include $ROOT/benches/network.inc

.param period = 10n
.param edge = 150p
.param duty = {1.48 / vin}

* Supply, power stage, windings and pads, loaded so that no winding current reverses
xsup vin 0 vin_supply value={vin}
vmeter vin vinb 0
xdut vinb 0 ph1 ph2 enh sw1 sw2 power_stage
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
iload vout 0 600m

* Phase commands through the level shifter's output resistance
vph1 ph1s 0 pulse(0 {vin} 1n {edge} {edge} {duty * period - edge} {period})
rph1 ph1s ph1 200
vph2 ph2s 0 pulse(0 {vin} 6n {edge} {edge} {duty * period - edge} {period})
rph2 ph2s ph2 200
ven ens 0 {vin}
ren ens enh 200

* Start from the operating point with each winding at half the load
.ic v(vin)={vin} v(vinb)={vin} v(vout)=1.2 v(sw1)=1.44 v(sw2)=1.44

.save v(vinb) v(ph1) v(sw1) v(xdut.x1.gp) v(xdut.x1.hd4) v(xdut.x1.hto) l.xpair.l1#branch l.xpair.l2#branch

.control
tran 20p 100n

* Check that the winding currents stay positive, so the nodes never rise by themselves
meas tran valley1 min l.xpair.l1#branch from=50n to=100n
meas tran valley2 min l.xpair.l2#branch from=50n to=100n
let valley1_ma = 1000 * valley1
let valley2_ma = 1000 * valley2
echo "valley1_ma = $&valley1_ma"
echo "valley2_ma = $&valley2_ma"

* Time the last rising command of phase 1 to the timer, the high-side gate and the node
meas tran vin_avg avg v(vinb) from=50n to=100n
let half = vin_avg / 2
let gate_on = vin_avg - 1
meas tran t_cmd when v(ph1)=$&half rise=1 td=90n
meas tran t_start when v(xdut.x1.hd4)=$&half rise=1 td=90n
meas tran t_timer when v(xdut.x1.hto)=$&half rise=1 td=90n
meas tran t_gate when v(xdut.x1.gp)=$&gate_on fall=1 td=90n
meas tran t_node when v(sw1)=$&half rise=1 td=90n
meas tran sw_at_gate find v(sw1) when v(xdut.x1.gp)=$&gate_on fall=1 td=90n
let timer_ns = (t_timer - t_start) * 1e9
let timeout_ns = (t_timer - t_cmd) * 1e9
let gate_delay_ns = (t_gate - t_cmd) * 1e9
let node_delay_ns = (t_node - t_cmd) * 1e9
let node_at_gate_v = sw_at_gate
echo "timer_ns = $&timer_ns"
echo "timeout_ns = $&timeout_ns"
echo "gate_delay_ns = $&gate_delay_ns"
echo "node_delay_ns = $&node_delay_ns"
echo "node_at_gate_v = $&node_at_gate_v"
.endc

.end
