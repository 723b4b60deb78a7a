norphase supply faults at 150 mA into 8 ohm

* fault 1 to 4, set by the row
.param fault = 1
.include benches/faults.inc
