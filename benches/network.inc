* Bench network outside the macro

* Coupled pair and output capacitor
* Negative k couples the windings inversely, so the common-mode inductance is L(1 - k) = 8.5 nH.
* 0.785 ohm per winding gives Q = 20 at 100 MHz. The decks start from an operating point, so the
* winding currents start from the switch nodes' .ic values.
.subckt coupled_pair SW1 SW2 VOUT GND
l1 SW1 n1 25n
l2 SW2 n2 25n
k12 l1 l2 -0.66
r1 n1 VOUT 0.785
r2 n2 VOUT 0.785
cout VOUT nc 20n
resr nc GND 5m
.ends coupled_pair

* Input supply with its decoupling
* 1 nH of package pin and 0.1 ohm of source, decoupled by 10 nF at the pins. The decoupler's
* ESR (about 20 mohm, 6 mV at the switch current) is left out, because its internal node stops
* the closed-loop runs with a time step too small at every switch-node fall.
.subckt vin_supply VIN GND value=3.3
vsrc src GND {value}
rsrc src n1 0.1
lsrc n1 VIN 1n
cdec VIN GND 10n
.ends vin_supply

* Controller rail
.subckt vddc_supply VDDC GND value=1.2
vsrc src GND {value}
rsrc src VDDC 1
cdec VDDC nd 1n
resr nd GND 0.1
.ends vddc_supply
