* FA_MIRROR arcs from X under each side state of Y and CI
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../extracted/FA_MIRROR.spice

.param supply=1.2
vdd vdd 0 {supply}
vx x 0 pwl(0 0 1n 0 1.05n {supply} 3n {supply} 3.05n 0)

* side states named Y then CI
vy00 y00 0 0
vci00 ci00 0 0
vy01 y01 0 0
vci01 ci01 0 {supply}
vy10 y10 0 {supply}
vci10 ci10 0 0
vy11 y11 0 {supply}
vci11 ci11 0 {supply}

xadder00 0 x y00 ci00 s00 co00 vdd 0 FA_MIRROR
xadder01 0 x y01 ci01 s01 co01 vdd 0 FA_MIRROR
xadder10 0 x y10 ci10 s10 co10 vdd 0 FA_MIRROR
xadder11 0 x y11 ci11 s11 co11 vdd 0 FA_MIRROR
cs00 s00 0 5f
cco00 co00 0 5f
cs01 s01 0 5f
cco01 co01 0 5f
cs10 s10 0 5f
cco10 co10 0 5f
cs11 s11 0 5f
cco11 co11 0 5f

.control
tran 1p 5n 0 5p
let vdd = 1.2
let half = vdd/2
* X crosses half the supply at these times
let xrise = 1.025n
let xfall = 3.025n
let tstop = 5n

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
        let expected = 1 - (y + ci - 2*y*ci)
      else
        let expected = y + ci - y*ci
      end
      let level = 1e9
      meas tran level find v($output$side) at=$&xfall
      if level > 1e8
        echo "failed: $output level with X high, Y CI $side"
        quit 1
      end
      if abs(level - expected*vdd) > 0.1*vdd
        echo "failed: $output wrong with X high, Y CI $side"
        quit 1
      end

      let crossing = -1
      meas tran crossing when v($output$side)=$&half cross=last from=$&xrise to=$&xfall
      if crossing < 0
        echo "failed: $output after X rise, Y CI $side"
        quit 1
      end
      let afterrise = crossing - xrise
      let crossing = -1
      meas tran crossing when v($output$side)=$&half cross=last from=$&xfall to=$&tstop
      if crossing < 0
        echo "failed: $output after X fall, Y CI $side"
        quit 1
      end
      let afterfall = crossing - xfall

      let risepicoseconds = afterrise*1e12
      let fallpicoseconds = afterfall*1e12
      if index = 1
        let corise[state] = afterrise
        let cofall[state] = afterfall
        echo "case 2: X to CO, Y CI $side, positive unate, rise = $&risepicoseconds ps"
        echo "case 2: X to CO, Y CI $side, positive unate, fall = $&fallpicoseconds ps"
      else
        if expected = 1
          let srise[state] = afterrise
          let sfall[state] = afterfall
          echo "case 2: X to S, Y CI $side, positive unate, rise = $&risepicoseconds ps"
          echo "case 2: X to S, Y CI $side, positive unate, fall = $&fallpicoseconds ps"
        else
          let srise[state] = afterfall
          let sfall[state] = afterrise
          echo "case 2: X to S, Y CI $side, negative unate, rise = $&fallpicoseconds ps"
          echo "case 2: X to S, Y CI $side, negative unate, fall = $&risepicoseconds ps"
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
  if rise[second] > rise[first]
    let worstrisestate = second
  end
  let worstfallstate = first
  if fall[second] > fall[first]
    let worstfallstate = second
  end
  let kept = worstrisestate
  if fall[worstfallstate] > rise[worstrisestate]
    let kept = worstfallstate
  end

  let y = floor(worstrisestate/2)
  let ci = worstrisestate - 2*y
  let picoseconds = rise[worstrisestate]*1e12
  echo "case 2: $arc slowest rise, Y CI $&y$&ci = $&picoseconds ps"
  let y = floor(worstfallstate/2)
  let ci = worstfallstate - 2*y
  let picoseconds = fall[worstfallstate]*1e12
  echo "case 2: $arc slowest fall, Y CI $&y$&ci = $&picoseconds ps"
  let y = floor(kept/2)
  let ci = kept - 2*y
  let picoseconds = rise[kept]*1e12
  echo "case 2: $arc one-state table at Y CI $&y$&ci, rise = $&picoseconds ps"
  let picoseconds = fall[kept]*1e12
  echo "case 2: $arc one-state table at Y CI $&y$&ci, fall = $&picoseconds ps"
  let picoseconds = (rise[worstrisestate] - rise[kept])*1e12
  echo "case 2: $arc one-state table rise short of worst = $&picoseconds ps"
  let picoseconds = (fall[worstfallstate] - fall[kept])*1e12
  echo "case 2: $arc one-state table fall short of worst = $&picoseconds ps"
end
.endc
.end
