* FA_MIRROR arcs from X under each side state of Y and CI, at 1.20 V and 0.60 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ../extracted/FA_MIRROR.spice

* x carries logic levels 0 and 1, scaled to the supply here
.subckt sides x s00 co00 s01 co01 s10 co10 s11 co11 supply=1.2
vdd vdd 0 {supply}
ex xs 0 x 0 {supply}

* side states named Y then CI
vy00 y00 0 0
vci00 ci00 0 0
vy01 y01 0 0
vci01 ci01 0 {supply}
vy10 y10 0 {supply}
vci10 ci10 0 0
vy11 y11 0 {supply}
vci11 ci11 0 {supply}

xadder00 0 xs y00 ci00 s00 co00 vdd 0 FA_MIRROR
xadder01 0 xs y01 ci01 s01 co01 vdd 0 FA_MIRROR
xadder10 0 xs y10 ci10 s10 co10 vdd 0 FA_MIRROR
xadder11 0 xs y11 ci11 s11 co11 vdd 0 FA_MIRROR
cs00 s00 0 5f
cco00 co00 0 5f
cs01 s01 0 5f
cco01 co01 0 5f
cs10 s10 0 5f
cco10 co10 0 5f
cs11 s11 0 5f
cco11 co11 0 5f
.ends

* X rises at one unit and falls at three, and the run stops at five; two
* units are several times the slowest change at each supply
vx1200 x1200 0 pwl(0 0 1n 0 1.05n 1 3n 1 3.05n 0)
vx600 x600 0 pwl(0 0 10n 0 10.05n 1 30n 1 30.05n 0)

xsides1200 x1200 s001200 co001200 s011200 co011200 s101200 co101200 s111200 co111200 sides supply=1.2
xsides600 x600 s00600 co00600 s01600 co01600 s10600 co10600 s11600 co11600 sides supply=0.6

.control
let unit1200 = 1n
let unit600 = 10n
let ramp = 50p

* one transient per supply, the step capped at 1/100 of a unit; a free step put
* the crossings up to 4 % late against a cap ten times smaller
foreach supply 1200 600
  let vdd = $supply/1000
  let half = vdd/2
  let unit = unit$supply
  * X crosses half the supply at these times
  let xrise = unit + ramp/2
  let xfall = 3*unit + ramp/2
  let tstop = 5*unit
  let tmax = unit/100
  tran 1p $&tstop 0 $&tmax

  * delays by output edge, indexed by Y*2 + CI
  let srise = 0*vector(4)
  let sfall = 0*vector(4)
  let corise = 0*vector(4)
  let cofall = 0*vector(4)
  let state = 0
  foreach side 00 01 10 11
    let y = floor(state/2)
    let ci = state - 2*y
    let index = 0
    foreach output s co
      * S moves with every X edge, CO only when Y and CI differ
      if index = 0 | y <> ci
        if index = 0
          let high = 1 - (y + ci - 2*y*ci)
          let low = y + ci - 2*y*ci
        else
          let high = y + ci - y*ci
          let low = y*ci
        end
        * outputs settled at the end of X high and at the end of the run
        foreach xlevel 1 0
          if $xlevel = 1
            let at = xfall
            let expected = high
          else
            let at = tstop
            let expected = low
          end
          let level = 1e9
          meas tran level find v($output$side$supply) at=$&at
          if level > 1e8
            echo "failed: $output level with X at $xlevel, Y CI $side, $supply mV"
            quit 1
          end
          if abs(level - expected*vdd) > 0.1*vdd
            echo "failed: $output wrong with X at $xlevel, Y CI $side, $supply mV"
            quit 1
          end
        end

        let crossing = -1
        meas tran crossing when v($output$side$supply)=$&half cross=last from=$&xrise to=$&xfall
        if crossing < 0
          echo "failed: $output after X rise, Y CI $side, $supply mV"
          quit 1
        end
        let afterrise = crossing - xrise
        let crossing = -1
        meas tran crossing when v($output$side$supply)=$&half cross=last from=$&xfall to=$&tstop
        if crossing < 0
          echo "failed: $output after X fall, Y CI $side, $supply mV"
          quit 1
        end
        let afterfall = crossing - xfall

        let risepicoseconds = afterrise*1e12
        let fallpicoseconds = afterfall*1e12
        if index = 1
          let corise[state] = afterrise
          let cofall[state] = afterfall
          echo "case 2: $supply mV X to CO, Y CI $side, positive unate, rise = $&risepicoseconds ps"
          echo "case 2: $supply mV X to CO, Y CI $side, positive unate, fall = $&fallpicoseconds ps"
        else
          if high = 1
            let srise[state] = afterrise
            let sfall[state] = afterfall
            echo "case 2: $supply mV X to S, Y CI $side, positive unate, rise = $&risepicoseconds ps"
            echo "case 2: $supply mV X to S, Y CI $side, positive unate, fall = $&fallpicoseconds ps"
          else
            let srise[state] = afterfall
            let sfall[state] = afterrise
            echo "case 2: $supply mV X to S, Y CI $side, negative unate, rise = $&fallpicoseconds ps"
            echo "case 2: $supply mV X to S, Y CI $side, negative unate, fall = $&risepicoseconds ps"
          end
        end
      end
      let index = index + 1
    end
    let state = state + 1
  end

  * one side state per sense, the state of the slowest edge
  foreach group 1 2 3
    if $group = 1
      setcs arc = "X to CO"
      let rise = corise
      let fall = cofall
      let first = 1
      let second = 2
    end
    if $group = 2
      setcs arc = "X to S positive unate"
      let rise = srise
      let fall = sfall
      let first = 0
      let second = 3
    end
    if $group = 3
      setcs arc = "X to S negative unate"
      let rise = srise
      let fall = sfall
      let first = 1
      let second = 2
    end

    let worstrisestate = first
    let otherrisestate = second
    if rise[second] > rise[first]
      let worstrisestate = second
      let otherrisestate = first
    end
    let worstfallstate = first
    let otherfallstate = second
    if fall[second] > fall[first]
      let worstfallstate = second
      let otherfallstate = first
    end
    let kept = worstrisestate
    if fall[worstfallstate] > rise[worstrisestate]
      let kept = worstfallstate
    end

    let y = floor(worstrisestate/2)
    let ci = worstrisestate - 2*y
    let picoseconds = rise[worstrisestate]*1e12
    echo "case 2: $supply mV $arc slowest rise, Y CI $&y$&ci = $&picoseconds ps"
    let picoseconds = (rise[worstrisestate] - rise[otherrisestate])*1e12
    echo "case 2: $supply mV $arc slowest rise above the other state = $&picoseconds ps"
    let y = floor(worstfallstate/2)
    let ci = worstfallstate - 2*y
    let picoseconds = fall[worstfallstate]*1e12
    echo "case 2: $supply mV $arc slowest fall, Y CI $&y$&ci = $&picoseconds ps"
    let picoseconds = (fall[worstfallstate] - fall[otherfallstate])*1e12
    echo "case 2: $supply mV $arc slowest fall above the other state = $&picoseconds ps"
    let y = floor(kept/2)
    let ci = kept - 2*y
    let picoseconds = rise[kept]*1e12
    echo "case 2: $supply mV $arc one-state table at Y CI $&y$&ci, rise = $&picoseconds ps"
    let picoseconds = fall[kept]*1e12
    echo "case 2: $supply mV $arc one-state table at Y CI $&y$&ci, fall = $&picoseconds ps"
    let picoseconds = (rise[worstrisestate] - rise[kept])*1e12
    echo "case 2: $supply mV $arc one-state table rise short of worst = $&picoseconds ps"
    let picoseconds = (fall[worstfallstate] - fall[kept])*1e12
    echo "case 2: $supply mV $arc one-state table fall short of worst = $&picoseconds ps"
  end
end
.endc
.end
