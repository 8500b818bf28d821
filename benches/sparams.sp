Prance three-port impedance matrix, 0.1 to 10 GHz
* ----------------------------------------------------------------------
* sparams.sp  --  port impedances for S11 and stability
* ----------------------------------------------------------------------
* One 1 A AC current at a time into ant, outp or outn, with the other
* ports open, gives one column of Z. The post script forms S11 and the
* stability factors of the input to differential-output two-port.

.include benches/harness.spice

vsupply vext 0    dc {vdd}
iport1  0    ant  dc 0 ac 0

* DC return for the port, which is only AC-coupled to rfin
rport1  ant  0    1meg
iport2  0    outp dc 0 ac 0
iport3  0    outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* 50 MHz steps so that the 2.0 and 2.8 GHz band edges are on the grid
alter @iport1[acmag] = 1
ac lin 199 0.1g 10g
wrdata zport1.txt v(ant) v(outp) v(outn)

alter @iport1[acmag] = 0
alter @iport2[acmag] = 1
ac lin 199 0.1g 10g
wrdata zport2.txt v(ant) v(outp) v(outn)

alter @iport2[acmag] = 0
alter @iport3[acmag] = 1
ac lin 199 0.1g 10g
wrdata zport3.txt v(ant) v(outp) v(outn)
.endc

.end
