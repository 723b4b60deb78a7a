* Bench network outside the macro

* Coupled pair and output capacitor
* Negative k couples the windings inversely, so the common-mode inductance is L(1 + k) = 8.5 nH.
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

* Pad clamps of the switch nodes
* Four of the kit's 4 kV pairs on each switch-node pad, to ground and to VIN. They belong to the pad
* ring, so they stay out of the drawn power stage, whose ESD devices Magic cannot extract. They
* also clamp the dead-time excursion of a node near -1.1 V, where the low side alone would take it to
* -2.6 V, so every bench that switches the stage must carry them.
.subckt switch_pads VIN SW1 SW2 GND
xsw1n1 VIN SW1 GND diodevss_4kv
xsw1n2 VIN SW1 GND diodevss_4kv
xsw1n3 VIN SW1 GND diodevss_4kv
xsw1n4 VIN SW1 GND diodevss_4kv
xsw1p1 VIN SW1 GND diodevdd_4kv
xsw1p2 VIN SW1 GND diodevdd_4kv
xsw1p3 VIN SW1 GND diodevdd_4kv
xsw1p4 VIN SW1 GND diodevdd_4kv
xsw2n1 VIN SW2 GND diodevss_4kv
xsw2n2 VIN SW2 GND diodevss_4kv
xsw2n3 VIN SW2 GND diodevss_4kv
xsw2n4 VIN SW2 GND diodevss_4kv
xsw2p1 VIN SW2 GND diodevdd_4kv
xsw2p2 VIN SW2 GND diodevdd_4kv
xsw2p3 VIN SW2 GND diodevdd_4kv
xsw2p4 VIN SW2 GND diodevdd_4kv
.ends switch_pads

* Input supply with its decoupling
* 1 nH of package pin and 0.1 ohm of source, decoupled by 10 nF at the pins. The decoupler's
* ESR (about 20 mohm, 6 mV at the switch current) is left out, because its internal node stops
* the closed-loop runs with a time step too small at every switch-node fall.
.subckt vin_supply VIN GND value=3.3
vsrc src GND {value}
xnet src VIN GND vin_network
.ends vin_supply

* The same input network, fed from a source of the bench's own
.subckt vin_network SRC VIN GND
rsrc SRC n1 0.1
lsrc n1 VIN 1n
cdec VIN GND 10n
.ends vin_network

* Controller rail
.subckt vddc_supply VDDC GND value=1.2
vsrc src GND {value}
xnet src VDDC GND vddc_network
.ends vddc_supply

* The same controller rail, fed from a source of the bench's own
.subckt vddc_network SRC VDDC GND
rsrc SRC VDDC 1
cdec VDDC nd 1n
resr nd GND 0.1
.ends vddc_network
