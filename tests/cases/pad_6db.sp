Matched 6 dB pad, noise figure test
* ----------------------------------------------------------------------
* pad_6db.sp  --  matched 6 dB pad for noise figure tests
* ----------------------------------------------------------------------
* The pad's loss is L = 10^0.6, so its noise figure with the source at
* 290 K is 10 log10(1 + (L - 1) T / 290) at a temperature T. The .temp
* line is replaced by the test for each case.

* source
.subckt source_resistor p n
rsource p n 50
.ends
vsrc in 0 dc 0 ac 1
xsrc in a source_resistor

* T pad, arms 50 (K - 1) / (K + 1) and shunt 100 K / (K^2 - 1), K = 10^0.3
rseries1 a   mid 16.6139424583
rshunt   mid 0   66.9310406477
rseries2 mid out 16.6139424583

* The load is kept noiseless because it is not part of the pad.
rload out 0 50 noisy=0

.temp 27

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 2.4e9 2.4e9 1
setplot noise1
wrdata noise_spot.txt all
* Plots are dropped so that the sweep's spectrum is noise1 again.
destroy all
noise v(out) vsrc lin 100 1e8 1e10 1
setplot noise1
wrdata noise_sweep.txt all
.endc
.end
