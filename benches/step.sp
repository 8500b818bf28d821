Prance gain step between the two states at 2.4 GHz
* ----------------------------------------------------------------------
* step.sp  --  HG gain less LG gain in one run
* ----------------------------------------------------------------------

.include benches/harness.spice

vsupply vext 0   dc {vdd}
vsrc  emf  0   dc 0 ac 1
xsrc  emf  ant source50

.control
ac lin 1 2.4g 2.4g
let gain_hg = abs((v(outp)-v(outn))/v(rfin))
alterparam gain_low = 1
reset
ac lin 1 2.4g 2.4g
let gain_lg = abs((v(outp)-v(outn))/v(rfin))
let step_db = db(ac1.gain_hg/gain_lg)
echo "step_db = $&step_db"
.endc

.end
