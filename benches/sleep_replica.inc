* SLEEP LOAD REPLICA
* The array with its canary row as in sleep, on node vddar_arr: bit lines held at VDDAR by the keepers, every
* word line clamped and the skew lines at VSS. A quarter or a half of each kind of cell in the array is
* simulated, and a current-controlled source draws the same current again (or three times again) from
* vddar_arr, so the node carries the whole array's leakage. regulator_dc loads the regulator with it, and
* array_load checks its current against the full array's.
* 304 cells with both bit lines at VDDAR (256 data cells, 48 in the dummy rows): 76, times 4.
* 38 cells of the side columns, BL at VDDAR and BLB at VSS: 19, times 2.
* 16 canaries: 8, times 2. 2 canaries of the side columns: 1, times 2.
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

* An operating point puts a symmetric latch at its metastable point, where both inverters conduct, and
* without mismatch it stays there, so every cell starts from a stored 0.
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
