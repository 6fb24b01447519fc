* Comparator thresholds and supply current
.include corner.inc
.include ../../cells/comp.spice

.options method=gear reltol=1e-4
.param vtrip=0.302 vrel=0.2876
.csparam vtrip={vtrip}
.csparam vrel={vrel}

* Supplies and reference
vdd vdd 0 {vdd}
icmp vdd iref_cmp 50u
ven pdb_int 0 {vdd}

* Stand in for the ladder taps and their hold capacitors
vtrip trip_src 0 {vtrip}
rtrip trip_src v_trip 3k
vrel rel_src 0 {vrel}
rrel rel_src v_rel 3k
Xctrip v_trip 0 cap_cmim w=26u l=26u
Xcrel v_rel 0 cap_cmim w=26u l=26u

* Slow triangle on v_det, 1 mV/ns
vdet det_src 0 pwl(0 0.27 50n 0.33 100n 0.27)
rdet det_src v_det 2k

Xcmp v_det v_trip v_rel cmp vdd 0 iref_cmp pdb_int comp

* Load cmp as the glue does
Xload nand_y cmp vdd vdd 0 sg13g2_nand2_1
Xwcmp cmp 0 cparasitic c=5f
Xwdet v_det 0 cparasitic c=6f
Xwtrip v_trip 0 cparasitic c=4f
Xwrel v_rel 0 cparasitic c=4f

.save v(v_det) v(cmp) i(vdd) v(v_trip) v(v_rel)
.tran 10p 100n

.control
run
meas tran idd avg i(vdd) from=2n to=10n
let idd_ua = -idd*1e6
echo "comp_idd_with_reference_ua = $&idd_ua"
meas tran vup find v(v_det) when v(cmp)=0.6 rise=1
meas tran vdn find v(v_det) when v(cmp)=0.6 fall=1
let trip_off_mv = (vup - vtrip)*1e3
let rel_off_mv = (vdn - vrel)*1e3
echo "rise_threshold_mv = $&trip_off_mv"
echo "fall_threshold_mv = $&rel_off_mv"

* Count the cmp edges on the triangle, two when clean
* Reset tedge before each search, since a failed meas leaves the old value
let edges = 0
let j = 1
while j < 10
  let tedge = -1
  meas tran tedge when v(cmp)=0.6 cross=$&j
  if tedge > 0
    let edges = j
  end
  let j = j + 1
end
echo "cmp_edges = $&edges"
.endc
.end
