array_load: the replica sleep load of regulator_dc against the full array with its canary row
.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../build/cells/array_schematic.spice

* SUPPLIES
* VDDAR steps through the bottom, the middle and the top of the DAC range (codes 0, 15 and 31), 4 us at
* each. One source feeds the full array and one the replica; the replica's lines are those of
* benches/regulator_dc.sp.
vdd vdd 0 {vdd}
vsupply vddar 0 pwl(0 0.30 4u 0.30 4.1u 0.60 8u 0.60 8.1u 0.92 12u 0.92)

* FULL ARRAY
* As in sleep: bit lines at VDDAR, word lines and skew lines at VSS.
vfull vddar full_arr 0
xarr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr
+ full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr full_arr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ full_arr 0 vdd 0 0 0 vdd array_schematic

* REPLICA
vreplica vddar vddar_arr 0
vheld_sense vddar_arr held_arr 0
xh0 held_arr held_arr 0 held_arr 0 bitcell
xh1 held_arr held_arr 0 held_arr 0 bitcell
xh2 held_arr held_arr 0 held_arr 0 bitcell
xh3 held_arr held_arr 0 held_arr 0 bitcell
xh4 held_arr held_arr 0 held_arr 0 bitcell
xh5 held_arr held_arr 0 held_arr 0 bitcell
xh6 held_arr held_arr 0 held_arr 0 bitcell
xh7 held_arr held_arr 0 held_arr 0 bitcell
xh8 held_arr held_arr 0 held_arr 0 bitcell
xh9 held_arr held_arr 0 held_arr 0 bitcell
xh10 held_arr held_arr 0 held_arr 0 bitcell
xh11 held_arr held_arr 0 held_arr 0 bitcell
xh12 held_arr held_arr 0 held_arr 0 bitcell
xh13 held_arr held_arr 0 held_arr 0 bitcell
xh14 held_arr held_arr 0 held_arr 0 bitcell
xh15 held_arr held_arr 0 held_arr 0 bitcell
xh16 held_arr held_arr 0 held_arr 0 bitcell
xh17 held_arr held_arr 0 held_arr 0 bitcell
xh18 held_arr held_arr 0 held_arr 0 bitcell
xh19 held_arr held_arr 0 held_arr 0 bitcell
xh20 held_arr held_arr 0 held_arr 0 bitcell
xh21 held_arr held_arr 0 held_arr 0 bitcell
xh22 held_arr held_arr 0 held_arr 0 bitcell
xh23 held_arr held_arr 0 held_arr 0 bitcell
xh24 held_arr held_arr 0 held_arr 0 bitcell
xh25 held_arr held_arr 0 held_arr 0 bitcell
xh26 held_arr held_arr 0 held_arr 0 bitcell
xh27 held_arr held_arr 0 held_arr 0 bitcell
xh28 held_arr held_arr 0 held_arr 0 bitcell
xh29 held_arr held_arr 0 held_arr 0 bitcell
xh30 held_arr held_arr 0 held_arr 0 bitcell
xh31 held_arr held_arr 0 held_arr 0 bitcell
xh32 held_arr held_arr 0 held_arr 0 bitcell
xh33 held_arr held_arr 0 held_arr 0 bitcell
xh34 held_arr held_arr 0 held_arr 0 bitcell
xh35 held_arr held_arr 0 held_arr 0 bitcell
xh36 held_arr held_arr 0 held_arr 0 bitcell
xh37 held_arr held_arr 0 held_arr 0 bitcell
xh38 held_arr held_arr 0 held_arr 0 bitcell
xh39 held_arr held_arr 0 held_arr 0 bitcell
xh40 held_arr held_arr 0 held_arr 0 bitcell
xh41 held_arr held_arr 0 held_arr 0 bitcell
xh42 held_arr held_arr 0 held_arr 0 bitcell
xh43 held_arr held_arr 0 held_arr 0 bitcell
xh44 held_arr held_arr 0 held_arr 0 bitcell
xh45 held_arr held_arr 0 held_arr 0 bitcell
xh46 held_arr held_arr 0 held_arr 0 bitcell
xh47 held_arr held_arr 0 held_arr 0 bitcell
xh48 held_arr held_arr 0 held_arr 0 bitcell
xh49 held_arr held_arr 0 held_arr 0 bitcell
xh50 held_arr held_arr 0 held_arr 0 bitcell
xh51 held_arr held_arr 0 held_arr 0 bitcell
xh52 held_arr held_arr 0 held_arr 0 bitcell
xh53 held_arr held_arr 0 held_arr 0 bitcell
xh54 held_arr held_arr 0 held_arr 0 bitcell
xh55 held_arr held_arr 0 held_arr 0 bitcell
xh56 held_arr held_arr 0 held_arr 0 bitcell
xh57 held_arr held_arr 0 held_arr 0 bitcell
xh58 held_arr held_arr 0 held_arr 0 bitcell
xh59 held_arr held_arr 0 held_arr 0 bitcell
xh60 held_arr held_arr 0 held_arr 0 bitcell
xh61 held_arr held_arr 0 held_arr 0 bitcell
xh62 held_arr held_arr 0 held_arr 0 bitcell
xh63 held_arr held_arr 0 held_arr 0 bitcell
xh64 held_arr held_arr 0 held_arr 0 bitcell
xh65 held_arr held_arr 0 held_arr 0 bitcell
xh66 held_arr held_arr 0 held_arr 0 bitcell
xh67 held_arr held_arr 0 held_arr 0 bitcell
xh68 held_arr held_arr 0 held_arr 0 bitcell
xh69 held_arr held_arr 0 held_arr 0 bitcell
xh70 held_arr held_arr 0 held_arr 0 bitcell
xh71 held_arr held_arr 0 held_arr 0 bitcell
xh72 held_arr held_arr 0 held_arr 0 bitcell
xh73 held_arr held_arr 0 held_arr 0 bitcell
xh74 held_arr held_arr 0 held_arr 0 bitcell
xh75 held_arr held_arr 0 held_arr 0 bitcell
fheld vddar_arr 0 vheld_sense 3
vside_sense vddar_arr side_arr 0
xs0 side_arr 0 0 side_arr 0 bitcell
xs1 side_arr 0 0 side_arr 0 bitcell
xs2 side_arr 0 0 side_arr 0 bitcell
xs3 side_arr 0 0 side_arr 0 bitcell
xs4 side_arr 0 0 side_arr 0 bitcell
xs5 side_arr 0 0 side_arr 0 bitcell
xs6 side_arr 0 0 side_arr 0 bitcell
xs7 side_arr 0 0 side_arr 0 bitcell
xs8 side_arr 0 0 side_arr 0 bitcell
xs9 side_arr 0 0 side_arr 0 bitcell
xs10 side_arr 0 0 side_arr 0 bitcell
xs11 side_arr 0 0 side_arr 0 bitcell
xs12 side_arr 0 0 side_arr 0 bitcell
xs13 side_arr 0 0 side_arr 0 bitcell
xs14 side_arr 0 0 side_arr 0 bitcell
xs15 side_arr 0 0 side_arr 0 bitcell
xs16 side_arr 0 0 side_arr 0 bitcell
xs17 side_arr 0 0 side_arr 0 bitcell
xs18 side_arr 0 0 side_arr 0 bitcell
fside vddar_arr 0 vside_sense 1
vcanary_sense vddar_arr canary_arr 0
xc0 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc1 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc2 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc3 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc4 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc5 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc6 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc7 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
fcanary vddar_arr 0 vcanary_sense 1
vcanary_side_sense vddar_arr canary_side_arr 0
xcs0 canary_side_arr 0 0 canary_side_arr 0 vdd 0 0 0 vdd canary_cell
fcanary_side vddar_arr 0 vcanary_side_sense 1

* STATES
* Every latch of both loads starts from a stored 0, the dummies' too: a symmetric latch left to the
* operating point sits at its metastable point, where both inverters conduct, and without mismatch it stays
* there.
.ic v(xarr.xw0b0.q)=0 v(xarr.xw0b1.q)=0 v(xarr.xw0b2.q)=0 v(xarr.xw0b3.q)=0 v(xarr.xw0b4.q)=0 v(xarr.xw0b5.q)=0 v(xarr.xw0b6.q)=0 v(xarr.xw0b7.q)=0
.ic v(xarr.xw0b8.q)=0 v(xarr.xw0b9.q)=0 v(xarr.xw0b10.q)=0 v(xarr.xw0b11.q)=0 v(xarr.xw0b12.q)=0 v(xarr.xw0b13.q)=0 v(xarr.xw0b14.q)=0 v(xarr.xw0b15.q)=0
.ic v(xarr.xw1b0.q)=0 v(xarr.xw1b1.q)=0 v(xarr.xw1b2.q)=0 v(xarr.xw1b3.q)=0 v(xarr.xw1b4.q)=0 v(xarr.xw1b5.q)=0 v(xarr.xw1b6.q)=0 v(xarr.xw1b7.q)=0
.ic v(xarr.xw1b8.q)=0 v(xarr.xw1b9.q)=0 v(xarr.xw1b10.q)=0 v(xarr.xw1b11.q)=0 v(xarr.xw1b12.q)=0 v(xarr.xw1b13.q)=0 v(xarr.xw1b14.q)=0 v(xarr.xw1b15.q)=0
.ic v(xarr.xw2b0.q)=0 v(xarr.xw2b1.q)=0 v(xarr.xw2b2.q)=0 v(xarr.xw2b3.q)=0 v(xarr.xw2b4.q)=0 v(xarr.xw2b5.q)=0 v(xarr.xw2b6.q)=0 v(xarr.xw2b7.q)=0
.ic v(xarr.xw2b8.q)=0 v(xarr.xw2b9.q)=0 v(xarr.xw2b10.q)=0 v(xarr.xw2b11.q)=0 v(xarr.xw2b12.q)=0 v(xarr.xw2b13.q)=0 v(xarr.xw2b14.q)=0 v(xarr.xw2b15.q)=0
.ic v(xarr.xw3b0.q)=0 v(xarr.xw3b1.q)=0 v(xarr.xw3b2.q)=0 v(xarr.xw3b3.q)=0 v(xarr.xw3b4.q)=0 v(xarr.xw3b5.q)=0 v(xarr.xw3b6.q)=0 v(xarr.xw3b7.q)=0
.ic v(xarr.xw3b8.q)=0 v(xarr.xw3b9.q)=0 v(xarr.xw3b10.q)=0 v(xarr.xw3b11.q)=0 v(xarr.xw3b12.q)=0 v(xarr.xw3b13.q)=0 v(xarr.xw3b14.q)=0 v(xarr.xw3b15.q)=0
.ic v(xarr.xw4b0.q)=0 v(xarr.xw4b1.q)=0 v(xarr.xw4b2.q)=0 v(xarr.xw4b3.q)=0 v(xarr.xw4b4.q)=0 v(xarr.xw4b5.q)=0 v(xarr.xw4b6.q)=0 v(xarr.xw4b7.q)=0
.ic v(xarr.xw4b8.q)=0 v(xarr.xw4b9.q)=0 v(xarr.xw4b10.q)=0 v(xarr.xw4b11.q)=0 v(xarr.xw4b12.q)=0 v(xarr.xw4b13.q)=0 v(xarr.xw4b14.q)=0 v(xarr.xw4b15.q)=0
.ic v(xarr.xw5b0.q)=0 v(xarr.xw5b1.q)=0 v(xarr.xw5b2.q)=0 v(xarr.xw5b3.q)=0 v(xarr.xw5b4.q)=0 v(xarr.xw5b5.q)=0 v(xarr.xw5b6.q)=0 v(xarr.xw5b7.q)=0
.ic v(xarr.xw5b8.q)=0 v(xarr.xw5b9.q)=0 v(xarr.xw5b10.q)=0 v(xarr.xw5b11.q)=0 v(xarr.xw5b12.q)=0 v(xarr.xw5b13.q)=0 v(xarr.xw5b14.q)=0 v(xarr.xw5b15.q)=0
.ic v(xarr.xw6b0.q)=0 v(xarr.xw6b1.q)=0 v(xarr.xw6b2.q)=0 v(xarr.xw6b3.q)=0 v(xarr.xw6b4.q)=0 v(xarr.xw6b5.q)=0 v(xarr.xw6b6.q)=0 v(xarr.xw6b7.q)=0
.ic v(xarr.xw6b8.q)=0 v(xarr.xw6b9.q)=0 v(xarr.xw6b10.q)=0 v(xarr.xw6b11.q)=0 v(xarr.xw6b12.q)=0 v(xarr.xw6b13.q)=0 v(xarr.xw6b14.q)=0 v(xarr.xw6b15.q)=0
.ic v(xarr.xw7b0.q)=0 v(xarr.xw7b1.q)=0 v(xarr.xw7b2.q)=0 v(xarr.xw7b3.q)=0 v(xarr.xw7b4.q)=0 v(xarr.xw7b5.q)=0 v(xarr.xw7b6.q)=0 v(xarr.xw7b7.q)=0
.ic v(xarr.xw7b8.q)=0 v(xarr.xw7b9.q)=0 v(xarr.xw7b10.q)=0 v(xarr.xw7b11.q)=0 v(xarr.xw7b12.q)=0 v(xarr.xw7b13.q)=0 v(xarr.xw7b14.q)=0 v(xarr.xw7b15.q)=0
.ic v(xarr.xw8b0.q)=0 v(xarr.xw8b1.q)=0 v(xarr.xw8b2.q)=0 v(xarr.xw8b3.q)=0 v(xarr.xw8b4.q)=0 v(xarr.xw8b5.q)=0 v(xarr.xw8b6.q)=0 v(xarr.xw8b7.q)=0
.ic v(xarr.xw8b8.q)=0 v(xarr.xw8b9.q)=0 v(xarr.xw8b10.q)=0 v(xarr.xw8b11.q)=0 v(xarr.xw8b12.q)=0 v(xarr.xw8b13.q)=0 v(xarr.xw8b14.q)=0 v(xarr.xw8b15.q)=0
.ic v(xarr.xw9b0.q)=0 v(xarr.xw9b1.q)=0 v(xarr.xw9b2.q)=0 v(xarr.xw9b3.q)=0 v(xarr.xw9b4.q)=0 v(xarr.xw9b5.q)=0 v(xarr.xw9b6.q)=0 v(xarr.xw9b7.q)=0
.ic v(xarr.xw9b8.q)=0 v(xarr.xw9b9.q)=0 v(xarr.xw9b10.q)=0 v(xarr.xw9b11.q)=0 v(xarr.xw9b12.q)=0 v(xarr.xw9b13.q)=0 v(xarr.xw9b14.q)=0 v(xarr.xw9b15.q)=0
.ic v(xarr.xw10b0.q)=0 v(xarr.xw10b1.q)=0 v(xarr.xw10b2.q)=0 v(xarr.xw10b3.q)=0 v(xarr.xw10b4.q)=0 v(xarr.xw10b5.q)=0 v(xarr.xw10b6.q)=0 v(xarr.xw10b7.q)=0
.ic v(xarr.xw10b8.q)=0 v(xarr.xw10b9.q)=0 v(xarr.xw10b10.q)=0 v(xarr.xw10b11.q)=0 v(xarr.xw10b12.q)=0 v(xarr.xw10b13.q)=0 v(xarr.xw10b14.q)=0 v(xarr.xw10b15.q)=0
.ic v(xarr.xw11b0.q)=0 v(xarr.xw11b1.q)=0 v(xarr.xw11b2.q)=0 v(xarr.xw11b3.q)=0 v(xarr.xw11b4.q)=0 v(xarr.xw11b5.q)=0 v(xarr.xw11b6.q)=0 v(xarr.xw11b7.q)=0
.ic v(xarr.xw11b8.q)=0 v(xarr.xw11b9.q)=0 v(xarr.xw11b10.q)=0 v(xarr.xw11b11.q)=0 v(xarr.xw11b12.q)=0 v(xarr.xw11b13.q)=0 v(xarr.xw11b14.q)=0 v(xarr.xw11b15.q)=0
.ic v(xarr.xw12b0.q)=0 v(xarr.xw12b1.q)=0 v(xarr.xw12b2.q)=0 v(xarr.xw12b3.q)=0 v(xarr.xw12b4.q)=0 v(xarr.xw12b5.q)=0 v(xarr.xw12b6.q)=0 v(xarr.xw12b7.q)=0
.ic v(xarr.xw12b8.q)=0 v(xarr.xw12b9.q)=0 v(xarr.xw12b10.q)=0 v(xarr.xw12b11.q)=0 v(xarr.xw12b12.q)=0 v(xarr.xw12b13.q)=0 v(xarr.xw12b14.q)=0 v(xarr.xw12b15.q)=0
.ic v(xarr.xw13b0.q)=0 v(xarr.xw13b1.q)=0 v(xarr.xw13b2.q)=0 v(xarr.xw13b3.q)=0 v(xarr.xw13b4.q)=0 v(xarr.xw13b5.q)=0 v(xarr.xw13b6.q)=0 v(xarr.xw13b7.q)=0
.ic v(xarr.xw13b8.q)=0 v(xarr.xw13b9.q)=0 v(xarr.xw13b10.q)=0 v(xarr.xw13b11.q)=0 v(xarr.xw13b12.q)=0 v(xarr.xw13b13.q)=0 v(xarr.xw13b14.q)=0 v(xarr.xw13b15.q)=0
.ic v(xarr.xw14b0.q)=0 v(xarr.xw14b1.q)=0 v(xarr.xw14b2.q)=0 v(xarr.xw14b3.q)=0 v(xarr.xw14b4.q)=0 v(xarr.xw14b5.q)=0 v(xarr.xw14b6.q)=0 v(xarr.xw14b7.q)=0
.ic v(xarr.xw14b8.q)=0 v(xarr.xw14b9.q)=0 v(xarr.xw14b10.q)=0 v(xarr.xw14b11.q)=0 v(xarr.xw14b12.q)=0 v(xarr.xw14b13.q)=0 v(xarr.xw14b14.q)=0 v(xarr.xw14b15.q)=0
.ic v(xarr.xw15b0.q)=0 v(xarr.xw15b1.q)=0 v(xarr.xw15b2.q)=0 v(xarr.xw15b3.q)=0 v(xarr.xw15b4.q)=0 v(xarr.xw15b5.q)=0 v(xarr.xw15b6.q)=0 v(xarr.xw15b7.q)=0
.ic v(xarr.xw15b8.q)=0 v(xarr.xw15b9.q)=0 v(xarr.xw15b10.q)=0 v(xarr.xw15b11.q)=0 v(xarr.xw15b12.q)=0 v(xarr.xw15b13.q)=0 v(xarr.xw15b14.q)=0 v(xarr.xw15b15.q)=0
.ic v(xarr.xcanary0.q)=0 v(xarr.xcanary1.q)=0 v(xarr.xcanary2.q)=0 v(xarr.xcanary3.q)=0 v(xarr.xcanary4.q)=0 v(xarr.xcanary5.q)=0 v(xarr.xcanary6.q)=0 v(xarr.xcanary7.q)=0
.ic v(xarr.xcanary8.q)=0 v(xarr.xcanary9.q)=0 v(xarr.xcanary10.q)=0 v(xarr.xcanary11.q)=0 v(xarr.xcanary12.q)=0 v(xarr.xcanary13.q)=0 v(xarr.xcanary14.q)=0 v(xarr.xcanary15.q)=0
.ic v(xarr.xdbot_l.q)=0 v(xarr.xdbot_b0.q)=0 v(xarr.xdbot_b1.q)=0 v(xarr.xdbot_b2.q)=0 v(xarr.xdbot_b3.q)=0 v(xarr.xdbot_b4.q)=0 v(xarr.xdbot_b5.q)=0 v(xarr.xdbot_b6.q)=0
.ic v(xarr.xdbot_b7.q)=0 v(xarr.xdbot_b8.q)=0 v(xarr.xdbot_b9.q)=0 v(xarr.xdbot_b10.q)=0 v(xarr.xdbot_b11.q)=0 v(xarr.xdbot_b12.q)=0 v(xarr.xdbot_b13.q)=0 v(xarr.xdbot_b14.q)=0
.ic v(xarr.xdbot_b15.q)=0 v(xarr.xdbot_r.q)=0 v(xarr.xdsep_l.q)=0 v(xarr.xdsep_b0.q)=0 v(xarr.xdsep_b1.q)=0 v(xarr.xdsep_b2.q)=0 v(xarr.xdsep_b3.q)=0 v(xarr.xdsep_b4.q)=0
.ic v(xarr.xdsep_b5.q)=0 v(xarr.xdsep_b6.q)=0 v(xarr.xdsep_b7.q)=0 v(xarr.xdsep_b8.q)=0 v(xarr.xdsep_b9.q)=0 v(xarr.xdsep_b10.q)=0 v(xarr.xdsep_b11.q)=0 v(xarr.xdsep_b12.q)=0
.ic v(xarr.xdsep_b13.q)=0 v(xarr.xdsep_b14.q)=0 v(xarr.xdsep_b15.q)=0 v(xarr.xdsep_r.q)=0 v(xarr.xdtop_l.q)=0 v(xarr.xdtop_b0.q)=0 v(xarr.xdtop_b1.q)=0 v(xarr.xdtop_b2.q)=0
.ic v(xarr.xdtop_b3.q)=0 v(xarr.xdtop_b4.q)=0 v(xarr.xdtop_b5.q)=0 v(xarr.xdtop_b6.q)=0 v(xarr.xdtop_b7.q)=0 v(xarr.xdtop_b8.q)=0 v(xarr.xdtop_b9.q)=0 v(xarr.xdtop_b10.q)=0
.ic v(xarr.xdtop_b11.q)=0 v(xarr.xdtop_b12.q)=0 v(xarr.xdtop_b13.q)=0 v(xarr.xdtop_b14.q)=0 v(xarr.xdtop_b15.q)=0 v(xarr.xdtop_r.q)=0 v(xarr.xdl_w0.q)=0 v(xarr.xdr_w0.q)=0
.ic v(xarr.xdl_w1.q)=0 v(xarr.xdr_w1.q)=0 v(xarr.xdl_w2.q)=0 v(xarr.xdr_w2.q)=0 v(xarr.xdl_w3.q)=0 v(xarr.xdr_w3.q)=0 v(xarr.xdl_w4.q)=0 v(xarr.xdr_w4.q)=0
.ic v(xarr.xdl_w5.q)=0 v(xarr.xdr_w5.q)=0 v(xarr.xdl_w6.q)=0 v(xarr.xdr_w6.q)=0 v(xarr.xdl_w7.q)=0 v(xarr.xdr_w7.q)=0 v(xarr.xdl_w8.q)=0 v(xarr.xdr_w8.q)=0
.ic v(xarr.xdl_w9.q)=0 v(xarr.xdr_w9.q)=0 v(xarr.xdl_w10.q)=0 v(xarr.xdr_w10.q)=0 v(xarr.xdl_w11.q)=0 v(xarr.xdr_w11.q)=0 v(xarr.xdl_w12.q)=0 v(xarr.xdr_w12.q)=0
.ic v(xarr.xdl_w13.q)=0 v(xarr.xdr_w13.q)=0 v(xarr.xdl_w14.q)=0 v(xarr.xdr_w14.q)=0 v(xarr.xdl_w15.q)=0 v(xarr.xdr_w15.q)=0 v(xarr.xcanary_l.q)=0 v(xarr.xcanary_r.q)=0
.ic v(xh0.q)=0 v(xh1.q)=0 v(xh2.q)=0 v(xh3.q)=0 v(xh4.q)=0 v(xh5.q)=0 v(xh6.q)=0 v(xh7.q)=0
.ic v(xh8.q)=0 v(xh9.q)=0 v(xh10.q)=0 v(xh11.q)=0 v(xh12.q)=0 v(xh13.q)=0 v(xh14.q)=0 v(xh15.q)=0
.ic v(xh16.q)=0 v(xh17.q)=0 v(xh18.q)=0 v(xh19.q)=0 v(xh20.q)=0 v(xh21.q)=0 v(xh22.q)=0 v(xh23.q)=0
.ic v(xh24.q)=0 v(xh25.q)=0 v(xh26.q)=0 v(xh27.q)=0 v(xh28.q)=0 v(xh29.q)=0 v(xh30.q)=0 v(xh31.q)=0
.ic v(xh32.q)=0 v(xh33.q)=0 v(xh34.q)=0 v(xh35.q)=0 v(xh36.q)=0 v(xh37.q)=0 v(xh38.q)=0 v(xh39.q)=0
.ic v(xh40.q)=0 v(xh41.q)=0 v(xh42.q)=0 v(xh43.q)=0 v(xh44.q)=0 v(xh45.q)=0 v(xh46.q)=0 v(xh47.q)=0
.ic v(xh48.q)=0 v(xh49.q)=0 v(xh50.q)=0 v(xh51.q)=0 v(xh52.q)=0 v(xh53.q)=0 v(xh54.q)=0 v(xh55.q)=0
.ic v(xh56.q)=0 v(xh57.q)=0 v(xh58.q)=0 v(xh59.q)=0 v(xh60.q)=0 v(xh61.q)=0 v(xh62.q)=0 v(xh63.q)=0
.ic v(xh64.q)=0 v(xh65.q)=0 v(xh66.q)=0 v(xh67.q)=0 v(xh68.q)=0 v(xh69.q)=0 v(xh70.q)=0 v(xh71.q)=0
.ic v(xh72.q)=0 v(xh73.q)=0 v(xh74.q)=0 v(xh75.q)=0
.ic v(xs0.q)=0 v(xs1.q)=0 v(xs2.q)=0 v(xs3.q)=0 v(xs4.q)=0 v(xs5.q)=0 v(xs6.q)=0 v(xs7.q)=0
.ic v(xs8.q)=0 v(xs9.q)=0 v(xs10.q)=0 v(xs11.q)=0 v(xs12.q)=0 v(xs13.q)=0 v(xs14.q)=0 v(xs15.q)=0
.ic v(xs16.q)=0 v(xs17.q)=0 v(xs18.q)=0
.ic v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0
.ic v(xcs0.q)=0

.control
set num_threads=1
save vfull#branch vreplica#branch
tran 20n 12u 0 0.2u
let worst = 0
foreach level 1 2 3
  let t_to = $level * 4e-6 - 20e-9
  let t_from = t_to - 1e-6
  meas tran i_full avg vfull#branch from=$&t_from to=$&t_to
  meas tran i_replica avg vreplica#branch from=$&t_from to=$&t_to
  let error_pct = abs(i_replica / i_full - 1) * 100
  let full_na = i_full * 1e9
  let replica_na = i_replica * 1e9
  echo "step $level: full array $&full_na nA, replica $&replica_na nA, $&error_pct %"
  if error_pct gt worst
    let worst = error_pct
  end
end
echo replica_error_pct = $&worst
rusage all
.endc
.end
