* ----------------------------------------------------------------------
* pwell.spice  --  follower p-well junction to the deep n-well
* ----------------------------------------------------------------------
* Each follower sits in its own p-well, tied to its source (the output),
* over a deep n-well on vdd. Magic extracts that junction only as a
* small overlap capacitance, so the kit's junction model is placed here
* from each output to vdd, with the drawn p-well's area and perimeter
* (8.16 um by 12.8 um inside the n-well ring, with 12 follower fingers).

.param pwell_area_um2  = 104.4
.param pwell_perim_um  = 41.9

.subckt follower_pwell out vdd
xjunction out vdd sky130_fd_pr__model__parasitic__diode_pw2dn
+ area={pwell_area_um2} perim={pwell_perim_um}
.ends follower_pwell
