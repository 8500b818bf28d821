Prance turn-off and power-down state
* ----------------------------------------------------------------------
* powerdown.sp  --  vdd-pin current and bias lines after enable falls
* ----------------------------------------------------------------------
* enable falls at 20 ns from the on state's operating point, and the run
* holds power-down for 5 us in steps of up to 5 ns, with no tone. The
* power-down current is the vdd-pin current at the end of this
* transient, never an operating point (a state with no current can
* have more than one). The reference stays on, and its current comes
* from the external supply, not through the vdd pin.

.include benches/harness.spice

.param enable_from = 1
.param enable      = 0
.param enable_edge = 20n

vsupply vext 0   dc {vdd}
vsrc    emf  0   dc 0
xsrc    emf  ant source50

.control
set wr_singlescale
set wr_vecnames

save i(v.xsupply.vpin) v(xdut.vbcg) v(xdut.vbcas) v(xdut.vbsf)
+ v(xdut.biasa) v(xdut.biasb) v(xdut.vbsw) v(xdut.vbdump)
tran 2n 5u 0 5n
wrdata powerdown.txt i(v.xsupply.vpin) v(xdut.vbcg) v(xdut.vbcas)
+ v(xdut.vbsf) v(xdut.biasa) v(xdut.biasb) v(xdut.vbsw) v(xdut.vbdump)
.endc

.end
