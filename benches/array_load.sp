array_load: the replica sleep load of regulator_dc against the full array with its canary row
.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../build/cells/array_schematic.spice

* SUPPLIES
* VDDAR steps through the bottom, the middle and the top of the DAC range (codes 0, 15 and 31), 4 us at
* each. One source feeds the full array and one the replica that regulator_dc takes for its load.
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
.include sleep_replica.inc

* STATES
* Every latch of the full array starts from a stored 0, the dummies' too, as in the replica: a symmetric
* latch left to the operating point sits at its metastable point, where both inverters conduct, and without
* mismatch it stays there.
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
