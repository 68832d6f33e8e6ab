* high level through a single NMOS pass device against a transmission gate, at 0.60 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 25
.option seed=1

* mm_ok=0 gives the nominal device of the typical corner
.subckt restoring supply node out mismatch=1
xn out node 0 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok={mismatch}
xp out node supply supply sg13_lv_pmos w=0.21u l=0.13u mm_ok={mismatch}
cout out 0 5f
.ends

.subckt single supply in node out mismatch=1
xdriven drive in 0 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok={mismatch}
xdrivep drive in supply supply sg13_lv_pmos w=0.42u l=0.13u mm_ok={mismatch}
xpass drive supply node 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok={mismatch}
xrestoring supply node out restoring mismatch={mismatch}
.ends

.subckt gate supply in node out mismatch=1
xdriven drive in 0 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok={mismatch}
xdrivep drive in supply supply sg13_lv_pmos w=0.42u l=0.13u mm_ok={mismatch}
xpassn drive supply node 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok={mismatch}
xpassp drive 0 node supply sg13_lv_pmos w=0.42u l=0.13u mm_ok={mismatch}
xrestoring supply node out restoring mismatch={mismatch}
.ends

.subckt ten supply in out0 out1 out2 out3 out4 out5 out6 out7 out8 out9
xstage0 supply in node0 out0 single
xstage1 supply in node1 out1 single
xstage2 supply in node2 out2 single
xstage3 supply in node3 out3 single
xstage4 supply in node4 out4 single
xstage5 supply in node5 out5 single
xstage6 supply in node6 out6 single
xstage7 supply in node7 out7 single
xstage8 supply in node8 out8 single
xstage9 supply in node9 out9 single
.ends

* the dc value holds the pass node high for the operating point, the
* transient starts from the driver low and releases it at 1 ns
vdd600 vdd600 0 0.6
vin600 in600 0 dc 0 pwl(0 0.6 1n 0.6 1.05n 0)
vdd1200 vdd1200 0 1.2
vin1200 in1200 0 dc 0 pwl(0 1.2 1n 1.2 1.05n 0)

xsingle600 vdd600 in600 nmosnode600 nmosout600 single mismatch=0
xgate600 vdd600 in600 gatenode600 gateout600 gate mismatch=0
xsingle1200 vdd1200 in1200 nmosnode1200 nmosout1200 single mismatch=0
xsample0 vdd600 in600 sample00 sample01 sample02 sample03 sample04 sample05 sample06 sample07 sample08 sample09 ten
xsample1 vdd600 in600 sample10 sample11 sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19 ten
xsample2 vdd600 in600 sample20 sample21 sample22 sample23 sample24 sample25 sample26 sample27 sample28 sample29 ten
xsample3 vdd600 in600 sample30 sample31 sample32 sample33 sample34 sample35 sample36 sample37 sample38 sample39 ten
xsample4 vdd600 in600 sample40 sample41 sample42 sample43 sample44 sample45 sample46 sample47 sample48 sample49 ten

vsweep600 sweep600 0 0
xthreshold600 vdd600 sweep600 threshold600 restoring mismatch=0
vsweep1200 sweep1200 0 0
xthreshold1200 vdd1200 sweep1200 threshold1200 restoring mismatch=0

.control
let tedge = 1.025n

dc vsweep600 0 0.6 0.5m
let threshold = -1
meas dc threshold find v(sweep600) when v(threshold600)=0.3
if threshold < 0
  echo "failed: switching threshold at 0.60 V"
  quit 1
end
echo "case 3: restoring inverter switching threshold, 0.60 V typical = $&threshold V"
dc vsweep1200 0 1.2 1m
let threshold = -1
meas dc threshold find v(sweep1200) when v(threshold1200)=0.6
if threshold < 0
  echo "failed: switching threshold at 1.20 V"
  quit 1
end
echo "case 3: restoring inverter switching threshold, 1.20 V typical = $&threshold V"

op
foreach probe nmosnode600 nmosout600 gatenode600 gateout600 nmosnode1200
  let level = 1e9
  let level = v($probe)
  if level > 1e8
    echo "failed: $probe at the operating point"
    quit 1
  end
  echo "case 3: $probe, dc = $&level V"
end
* a high pass node should pull each output low
let wrong = 0
foreach group 0 1 2 3 4
  foreach member 0 1 2 3 4 5 6 7 8 9
    let level = 1e9
    let level = v(sample$group$member)
    if level > 1e8
      echo "failed: sample $group$member at the operating point"
      quit 1
    end
    if level > 0.3
      let wrong = wrong + 1
    end
  end
end
echo "case 3: mismatch samples with wrong output, dc, 0.60 V = $&wrong of 50"

* the step is capped at 20 ps; a free step put the transmission gate's output
* 11 % high 1 ns after the edge, against a 10 ps cap
tran 1p 102n 0 20p
foreach output nmosout600 gateout600
  let crossing = -1
  meas tran crossing when v($output)=0.3 fall=last
  if crossing < 0
    echo "failed: $output never falls through half the supply"
    quit 1
  end
  let nanoseconds = (crossing - tedge)*1e9
  echo "case 3: $output falls through half the supply, after the edge = $&nanoseconds ns"
end
foreach after 1 10 100
  let at = tedge + $after*1n
  foreach probe nmosnode600 nmosout600 gatenode600 gateout600 nmosnode1200
    let level = 1e9
    meas tran level find v($probe) at=$&at
    if level > 1e8
      echo "failed: $probe $after ns after the edge"
      quit 1
    end
    echo "case 3: $probe, $after ns after the edge = $&level V"
  end
  let wrong = 0
  foreach group 0 1 2 3 4
    foreach member 0 1 2 3 4 5 6 7 8 9
      let level = 1e9
      meas tran level find v(sample$group$member) at=$&at
      if level > 1e8
        echo "failed: sample $group$member $after ns after the edge"
        quit 1
      end
      if level > 0.3
        let wrong = wrong + 1
      end
    end
  end
  echo "case 3: mismatch samples with wrong output, $after ns after the edge, 0.60 V = $&wrong of 50"
end

* the slow corner needs its own circuit, since the corner sets global parameters
setcs kitlib = /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
circbyline * slow corner, 1.08 V and 125 C
circbyline .lib $kitlib mos_ss
circbyline .temp 125
circbyline vdd vdd 0 1.08
circbyline vin in 0 dc 0 pwl(0 1.08 1n 1.08 1.05n 0)
circbyline xdriven drive in 0 0 sg13_lv_nmos w=0.3u l=0.13u
circbyline xdrivep drive in vdd vdd sg13_lv_pmos w=0.42u l=0.13u
circbyline xpass drive vdd nmosnode1080 0 sg13_lv_nmos w=0.3u l=0.13u
circbyline xn nmosout1080 nmosnode1080 0 0 sg13_lv_nmos w=0.15u l=0.13u
circbyline xp nmosout1080 nmosnode1080 vdd vdd sg13_lv_pmos w=0.21u l=0.13u
circbyline cout nmosout1080 0 5f
circbyline vsweep sweep1080 0 0
circbyline xthresholdn threshold1080 sweep1080 0 0 sg13_lv_nmos w=0.15u l=0.13u
circbyline xthresholdp threshold1080 sweep1080 vdd vdd sg13_lv_pmos w=0.21u l=0.13u
circbyline .end

dc vsweep 0 1.08 1m
let threshold = -1
meas dc threshold find v(sweep1080) when v(threshold1080)=0.54
if threshold < 0
  echo "failed: switching threshold at the slow corner"
  quit 1
end
echo "case 3: restoring inverter switching threshold, slow corner = $&threshold V"

op
let level = 1e9
let level = v(nmosnode1080)
if level > 1e8
  echo "failed: nmosnode1080 at the operating point"
  quit 1
end
echo "case 3: nmosnode1080 slow corner, dc = $&level V"
tran 1p 102n 0 20p
let crossing = -1
meas tran crossing when v(nmosout1080)=0.54 fall=last
if crossing < 0
  echo "failed: nmosout1080 never falls through half the supply"
  quit 1
end
let nanoseconds = (crossing - tedge)*1e9
echo "case 3: nmosout1080 slow corner falls through half the supply, after the edge = $&nanoseconds ns"
foreach after 1 10 100
  let at = tedge + $after*1n
  let level = 1e9
  meas tran level find v(nmosnode1080) at=$&at
  if level > 1e8
    echo "failed: nmosnode1080 $after ns after the edge"
    quit 1
  end
  echo "case 3: nmosnode1080 slow corner, $after ns after the edge = $&level V"
end
.endc
.end
