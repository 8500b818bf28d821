Prance wake-up, mixer gate DC
* ----------------------------------------------------------------------
* wakeup.sp  --  mixer gates after enable rises, no tone
* ----------------------------------------------------------------------
* The run starts from the power-down state's own operating point and
* enable rises at 20 ns. The mixer gates are AC-coupled, so each rests
* at 0 V in power-down and returns there once the outputs have settled.
* 3.5 us in steps of up to 5 ns leave 1 us after the 2.5 us limit in
* which a settled gate is seen to stay settled.

.include benches/harness.spice

.param enable_from = 0
.param enable      = 1
.param enable_edge = 20n

vsupply vext 0   dc {vdd}
vsrc    emf  0   dc 0
xsrc    emf  ant source50

.control
set wr_singlescale
set wr_vecnames

save i(v.xsupply.vpin) v(xmixp.gate) v(xmixn.gate)
tran 2n 3.5u 0 5n
wrdata wakeup_dc.txt i(v.xsupply.vpin) v(xmixp.gate) v(xmixn.gate)
.endc

.end
