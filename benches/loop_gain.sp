norphase loop gain by injection at the divider top

.param code = 60
.param iload_ma = 150
.include benches/closed_loop.inc

* tones in series between the output and the sense input
* Four tones of 4 mV at odd multiples of 2 MHz, so no sum or difference of two tones (an even
* multiple) lands on a tone; the last 500 ns hold a whole number of periods of each tone and of
* the switching ripple.
vtone1 vout t1 sin(0 4m 6meg)
vtone2 t1 t2 sin(0 4m 10meg)
vtone3 t2 t3 sin(0 4m 14meg)
vtone4 t3 sense sin(0 4m 18meg)
vload vout vl 0
iload vl 0 {iload_ma * 1m}

.control
* keep both sides of the injection over the last 500 ns
save v(vout) v(sense)
tran 20p 600n 99n
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt v(vout) v(sense)
.endc
.end
