norphase clock stopped for 1 us at 150 mA into 8 ohm

.param fault = 5
.include benches/faults.inc
