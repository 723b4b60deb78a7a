* Supplies, reference and clock of the benches
* Each comes through its source impedance: the input and controller rails with their
* decoupling, the DAC reference through 10 ohm and the clock through 50 ohm with 100 ps edges.
* The clock starts high and falls at 0.2 ns, so phase 2 starts first.

.include cells/norphase.spice
.include benches/network.inc

xvin vin 0 vin_supply value={vin}
xvdd vddc 0 vddc_supply value={vdd}
vref vrefsrc 0 0.64
rref vrefsrc vref 10
vclk clksrc 0 pulse({vdd} 0 0.2n 100p 100p 4.9n 10n)
rclk clksrc clk 50
