Op-amp output swing: open-loop gain of an inverting stage of gain -1 over its output range, inputs at VDD/2

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

* The resistors are ideal and large, so they load the output by well under a microampere.
Vdd vdd 0 {vdd}
Vcm inp 0 {vdd/2}
Vsrc src 0 dc {vdd/2} ac 1
Rin src inn 10meg
Rfb out inn 10meg
Xdut inp inn out vdd 0 opamp
CL out 0 2p

* The output's DC level in every AC run, so that no point needs an operating point of its own:
* linearized, Bdc's output is the DC level of out times the unit AC of Vunit, whose DC value is 0.
Vunit unit 0 dc 0 ac 1
Bdc level 0 v = v(out) * v(unit)

.control
set num_threads=1

* gain at VDD/2
op
let error_mv = 1000 * (v(out) - v(inp))
if abs(error_mv) gt 50
  echo "swing bench: the output is $&error_mv mV from VDD/2 with the source at VDD/2"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "swing bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end
let supply = v(vdd)
let middle = v(inp)
set supply = "$&supply"
set middle = "$&middle"
ac lin 1 10 10
let gain_mid_db = 20 * log10(mag(v(out) / (v(inp) - v(inn))))
if gain_mid_db lt 6
  echo "swing bench: the open-loop gain at VDD/2 reads $&gain_mid_db dB"
  quit 1
end
let target_db = gain_mid_db - 6
let level_mid = real(v(level))
set level_mid = "$&level_mid"
set gain_mid_db = "$&gain_mid_db"
set target_db = "$&target_db"

* Every analysis makes a plot of its own, so the values that outlast one are kept in
* variables, and each plot is destroyed once read because ngspice slows down as plots pile
* up. Only an AC plot holds the vector frequency, so ac_points stays 0 in the const plot
* when an AC run fails.
destroy all
setplot const

* scan of both sides
* The source moves in 10 mV steps, which move the output by slightly less the other way.
* Each side stops at the first point outside 6 dB and interpolates in dB between that point
* and the one before.
set step = 0.01
let steps = floor($middle / $step)
set steps = "$&steps"
foreach direction -1 1
  if $direction lt 0
    set side = high
  else
    set side = low
  end
  set last_level = $level_mid
  set last_db = $gain_mid_db
  set found = 0
  set index = 1
  while $index le $steps
    let source = $middle + $direction * $step * $index
    let ac_points = 0
    alter vsrc dc = $&source
    ac lin 1 10 10
    let ac_points = length(frequency)
    if ac_points eq 0
      echo "swing bench: the AC run with the source at $&source V failed"
      quit 1
    end
    let level = real(v(level))
    let point_db = 20 * log10(mag(v(out) / (v(inp) - v(inn))))
    set level = "$&level"
    set point_db = "$&point_db"
    destroy $curplot
    setplot const
    if $point_db lt $target_db
      let edge = $last_level + ($level - $last_level) * ($last_db - $target_db) / ($last_db - $point_db)
      set edge = "$&edge"
      set found = 1
      break
    end
    set last_level = $level
    set last_db = $point_db
    let next = $index + 1
    set index = "$&next"
  end
  if $found eq 0
    echo "swing bench: the gain stays within 6 dB of its value at VDD/2 up to the end of the $side side"
    quit 1
  end
  set edge_$side = $edge
end

let gain_mid_db = $gain_mid_db
let headroom_high_v = $supply - $edge_high
let headroom_low_v = $edge_low
echo "gain_mid_db = $&gain_mid_db"
echo "headroom_high_v = $&headroom_high_v"
echo "headroom_low_v = $&headroom_low_v"
.endc

.end
