* FA_MIRROR slowest output change, counting order against every single-input change
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ../extracted/FA_MIRROR.spice

* the sources below carry logic levels 0 and 1, scaled to the supply here
.subckt bench x y ci s co supply=0.6
vsupply vdd 0 {supply}
ex xs 0 x 0 {supply}
ey ys 0 y 0 {supply}
eci cis 0 ci 0 {supply}
xadder 0 xs ys cis s co vdd 0 FA_MIRROR
cs s 0 5f
cco co 0 5f
.ends

* waveforms are set from the sequences in the control block
vxcounting600 xcounting600 0 pwl(0 0 1n 0)
vycounting600 ycounting600 0 pwl(0 0 1n 0)
vcicounting600 cicounting600 0 pwl(0 0 1n 0)
vxcounting1200 xcounting1200 0 pwl(0 0 1n 0)
vycounting1200 ycounting1200 0 pwl(0 0 1n 0)
vcicounting1200 cicounting1200 0 pwl(0 0 1n 0)
vxwalk600 xwalk600 0 pwl(0 0 1n 0)
vywalk600 ywalk600 0 pwl(0 0 1n 0)
vciwalk600 ciwalk600 0 pwl(0 0 1n 0)
vxwalk1200 xwalk1200 0 pwl(0 0 1n 0)
vywalk1200 ywalk1200 0 pwl(0 0 1n 0)
vciwalk1200 ciwalk1200 0 pwl(0 0 1n 0)

xcounting600 xcounting600 ycounting600 cicounting600 scounting600 cocounting600 bench supply=0.6
xcounting1200 xcounting1200 ycounting1200 cicounting1200 scounting1200 cocounting1200 bench supply=1.2
xwalk600 xwalk600 ywalk600 ciwalk600 swalk600 cowalk600 bench supply=0.6
xwalk1200 xwalk1200 ywalk1200 ciwalk1200 swalk1200 cowalk1200 bench supply=1.2

.control
* vectors as X*4 + Y*2 + CI
compose counting values 0 1 2 3 4 5 6 7
* every edge of the cube once in each direction, 24 steps
compose walk values 0 1 0 2 3 2 0 4 5 4 6 7 5 7 3 1 5 1 3 7 6 2 6 4 0
* each step lasts several times the slowest change at its supply
let period600 = 20n
let period1200 = 2n
let ramp = 50p

* input waveforms
foreach name counting walk
  let sequence = $name
  let steps = length(sequence) - 1
  foreach supply 600 1200
    let period = period$supply
    let weight = 4
    foreach input x y ci
      let level = floor(sequence/weight) - 2*floor(sequence/(2*weight))
      let points = vector(2 + 4*steps)
      let points[0] = 0
      let points[1] = level[0]
      let k = 1
      while k <= steps
        let j = 4*k - 2
        let points[j] = k*period
        let points[j+1] = level[k-1]
        let points[j+2] = k*period + ramp
        let points[j+3] = level[k]
        let k = k + 1
      end
      alter v$input$name$supply pwl = points
      let weight = weight/2
    end
  end
end

* one transient per supply, the step capped at 1/200 of an input step; a free
* step put the slowest crossings up to 8 % late against a cap ten times smaller
foreach supply 1200 600
  let vdd = $supply/1000
  let half = vdd/2
  let period = period$supply
  let tstop = length(walk)*period
  let tmax = period/200
  tran 1p $&tstop 0 $&tmax

  foreach name counting walk
    let sequence = $name
    let steps = length(sequence) - 1
    let ones = floor(sequence/4) + floor(sequence/2) - 2*floor(sequence/4) + sequence - 2*floor(sequence/2)
    let sumbit = ones - 2*floor(ones/2)
    let carry = floor(ones/2)

    * slots s fall, s rise, co fall, co rise
    let slowest = 0*vector(4)
    let slowprevious = 0*vector(4)
    let slownext = 0*vector(4)
    let wrong = 0
    let k = 1
    while k <= steps
      let t50 = k*period + ramp/2
      let tend = (k + 1)*period
      let tsettled = tend - period/20
      let index = 0
      foreach output s co
        if index = 0
          let before = sumbit[k-1]
          let after = sumbit[k]
        else
          let before = carry[k-1]
          let after = carry[k]
        end
        let settled = 1e9
        meas tran settled find v($output$name$supply) at=$&tsettled
        if settled > 1e8
          echo "failed: settled level of $output, $name, $supply mV, step $&k"
          quit 1
        end
        if abs(settled - after*vdd) > 0.1*vdd
          let wrong = wrong + 1
        end
        if before <> after
          let crossing = -1
          meas tran crossing when v($output$name$supply)=$&half cross=last from=$&t50 to=$&tend
          if crossing < 0
            echo "failed: crossing of $output, $name, $supply mV, step $&k"
            quit 1
          end
          let delay = crossing - t50
          let previous = sequence[k-1]
          let next = sequence[k]
          echo "change $name $supply mV, vector $&previous to $&next, $output to $&after, delay $&delay"
          let slot = 2*index + after
          if delay > slowest[slot]
            let slowest[slot] = delay
            let slowprevious[slot] = previous
            let slownext[slot] = next
          end
        end
        let index = index + 1
      end
      let k = k + 1
    end
    echo "case 1: $name $supply mV wrong settled outputs = $&wrong count"

    let worstslot = 0
    let slot = 1
    while slot < 4
      if slowest[slot] > slowest[worstslot]
        let worstslot = slot
      end
      let slot = slot + 1
    end
    let slot = 0
    foreach output s co
      foreach direction fall rise
        let previous = slowprevious[slot]
        let next = slownext[slot]
        let p2 = floor(previous/4)
        let p1 = floor(previous/2) - 2*floor(previous/4)
        let p0 = previous - 2*floor(previous/2)
        let n2 = floor(next/4)
        let n1 = floor(next/2) - 2*floor(next/4)
        let n0 = next - 2*floor(next/2)
        let picoseconds = slowest[slot]*1e12
        echo "case 1: $name $supply mV slowest $output $direction, $&p2$&p1$&p0 to $&n2$&n1$&n0 = $&picoseconds ps"
        if slot = worstslot
          echo "case 1: $name $supply mV slowest of all, $output $direction $&p2$&p1$&p0 to $&n2$&n1$&n0 = $&picoseconds ps"
        end
        let slot = slot + 1
      end
    end
    let slowest$name = slowest
  end

  let slot = 0
  foreach output s co
    foreach direction fall rise
      if slowestwalk[slot] <= 0
        echo "failed: no $output $direction in the walk at $supply mV"
        quit 1
      end
      let shortfall = (slowestwalk[slot] - slowestcounting[slot])*1e12
      echo "case 1: counting order underestimate of $output $direction at $supply mV = $&shortfall ps"
      let percent = 100*(slowestwalk[slot] - slowestcounting[slot])/slowestwalk[slot]
      echo "case 1: counting order underestimate of $output $direction at $supply mV, share = $&percent %"
      let slot = slot + 1
    end
  end
  let shortfall = (vecmax(slowestwalk) - vecmax(slowestcounting))*1e12
  let percent = 100*(vecmax(slowestwalk) - vecmax(slowestcounting))/vecmax(slowestwalk)
  echo "case 1: counting order underestimate of slowest change at $supply mV = $&shortfall ps"
  echo "case 1: counting order underestimate of slowest change at $supply mV, share = $&percent %"
end
.endc
.end
