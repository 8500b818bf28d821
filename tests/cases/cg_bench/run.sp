Prance noise bench stand-in
* ----------------------------------------------------------------------
* run.sp  --  stand-in noise bench deck over the extracted cells
* ----------------------------------------------------------------------
.lib kit_stub.lib tt
.include cells.spice
.param vdd_v=1.8
.option gmin=1e-12
.temp 27

* source
.subckt source_resistor p n
rsource p n 50
.ends
vsrc src 0 dc 0 ac 1
xsrc src ant source_resistor
cin ant rfin 10p

* device under test
vsupply vdd 0 {vdd_v}
xdut rfin outp outn vdd 0 prance_lna

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc lin 1 2.4e9 2.4e9 1
setplot noise1
wrdata noise_spot.txt all
* Plots are dropped so that the sweep's spectrum is noise1 again.
destroy all
noise v(outp,outn) vsrc lin 100 1e8 1e10 1
setplot noise1
wrdata noise_sweep.txt all
.endc
.end
