driver at its output 1 dB point at each range's centre: cell currents, base line and iref pin under drive
.include spice/arl_driver.spice
.include benches/iref_source.spice

vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc {vdd}
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
xdut rf_in rf_out iref code2 code1 code0 vdd 0 arl_driver

* TONE
* The source's open-circuit peak is v(level) plus the staircase v(stair)
* while v(use_stair) is 1, at the frequency v(tone). The staircase holds
* -20, -8, -6, -4, -2, 0, 2 and 4 dBm available for 0.45 ns each.
vlevel level 0 dc 0
vuse use_stair 0 dc 1
vtone tone 0 dc 28.5e9
vstair stair 0 pwl(0 63.2m 0.45n 63.2m 0.47n 252m 0.9n 252m 0.92n 317m 1.35n 317m 1.37n 399m
+ 1.8n 399m 1.82n 502m 2.25n 502m 2.27n 632m 2.7n 632m 2.72n 796m 3.15n 796m 3.17n 1.0 3.6n 1.0)
bsource source 0 v = (v(level) + v(use_stair)*v(stair))*sin(2*pi*v(tone)*time)
rsource source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
* reltol 1e-3 reads the cell currents within about 1 % of 1e-4 at a third
* of the time.
option reltol=1e-3
op
let supply = v(vdd)
set supply = "$&supply"

foreach code 001 101
  * Each code starts from the deck as read, since an operating point from a
  * driven circuit fails.
  reset
  .include benches/set_code.ctl
  let gates = vector(6)
  let gates[0] = v(xdut.xcore.xbank_in_g2_13)
  let gates[1] = v(xdut.xcore.xbank_in_g1_13)
  let gates[2] = v(xdut.xcore.xbank_in_g0_13)
  let gates[3] = v(xdut.xcore.xbank_out_g2_13)
  let gates[4] = v(xdut.xcore.xbank_out_g1_13)
  let gates[5] = v(xdut.xcore.xbank_out_g0_13)
  .include benches/check_gates.ctl
  let idle_a = @r.xdut.xwiring.r_gnd_a[i]
  let idle_b = @r.xdut.xwiring.r_gnd_b[i]
  set idle_a = "$&idle_a"
  set idle_b = "$&idle_b"
  if $code = 001
    set tone = 28.5e9
  else
    set tone = 32.5e9
  end
  alter vtone dc = $tone
  let period = 1/$tone
  set period = "$&period"

  * COMPRESSION
  * The fundamental of each step is taken over its last nine whole periods.
  alter vuse dc = 1
  alter vlevel dc = 0
  save v(rf_out)
  tran 4p 3.6n 0 4p
  let fold_c = v(rf_out)*cos(2*pi*$tone*time)
  let fold_s = v(rf_out)*sin(2*pi*$tone*time)
  let inputs = vector(8)
  compose inputs values 0 12 14 16 18 20 22 24
  let inputs = inputs - 20
  let gain = vector(8)
  let step = 0
  while step < 8
    let stop = 0.45n*(step + 1)
    let start = stop - 9*$period
    set start = "$&start"
    set stop = "$&stop"
    meas tran part_c integ fold_c from=$start to=$stop
    meas tran part_s integ fold_s from=$start to=$stop
    let out_peak = 2*sqrt(part_c^2 + part_s^2)/(9*$period)
    let in_peak = sqrt(0.4*10^(inputs[step]/10))/2
    let gain[step] = 20*log10(out_peak/in_peak)
    let step = step + 1
  end
  let target = gain[0] - 1
  let p1db_in = 100
  let step = 1
  while step < 8
    if p1db_in > 99
      if gain[step] <= target
        let fraction = (gain[step-1] - target)/(gain[step-1] - gain[step])
        let p1db_in = inputs[step-1] + fraction*(inputs[step] - inputs[step-1])
      end
    end
    let step = step + 1
  end
  if p1db_in > 99
    echo "Error: code $code compresses by less than 1 dB at 4 dBm"
    let p1db_in = 4
  end
  let p1db_out = p1db_in + target
  set p1db_in_$code = "$&p1db_in"
  set p1db_out_$code = "$&p1db_out"
  echo code $code step gains $&gain

  * DRIVE AT THE 1 DB POINT
  * The iref pin peaks 15 to 25 ns into the drive, while the loop slews
  * M2's gate; 20 ns holds it within a few mV at slow. The cell currents are
  * averaged over the last 4 ns in whole periods.
  let level = sqrt(0.4*10^(p1db_in/10))
  set level = "$&level"
  destroy all
  reset
  let level2 = $bit2*$supply
  let level1 = $bit1*$supply
  let level0 = $bit0*$supply
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  alter vtone dc = $tone
  alter vuse dc = 0
  alter vlevel dc = $level
  save v(vdd) v(iref) v(xdut.xcore.xbias_base) @r.xdut.xwiring.r_gnd_a[i] @r.xdut.xwiring.r_gnd_b[i]
  tran 4p 20n 0 4p
  let cycles = floor(4n/$period)
  let start = 20n - cycles*$period
  set start = "$&start"
  meas tran drive_a avg @r.xdut.xwiring.r_gnd_a[i] from=$start to=20n
  meas tran drive_b avg @r.xdut.xwiring.r_gnd_b[i] from=$start to=20n
  meas tran iref_top max v(iref) from=0 to=20n
  meas tran base_top max v(xdut.xcore.xbias_base) from=0 to=20n
  let change = 100*min(drive_a/$idle_a - 1, drive_b/$idle_b - 1)
  let iref_room = $supply - iref_top
  let base_room = $supply - base_top
  set change_$code = "$&change"
  set iref_room_$code = "$&iref_room"
  set base_room_$code = "$&base_room"
  destroy all
end

let p1db_in_low_dbm = $p1db_in_001
let p1db_in_high_dbm = $p1db_in_101
let p1db_out_low_dbm = $p1db_out_001
let p1db_out_high_dbm = $p1db_out_101
let drive_current_low_pct = $change_001
let drive_current_high_pct = $change_101
let drive_iref_headroom_low_v = $iref_room_001
let drive_iref_headroom_high_v = $iref_room_101
let drive_base_headroom_low_v = $base_room_001
let drive_base_headroom_high_v = $base_room_101
let drive_current_pct = min(drive_current_low_pct, drive_current_high_pct)
let drive_iref_headroom_v = min(drive_iref_headroom_low_v, drive_iref_headroom_high_v)
let drive_base_headroom_v = min(drive_base_headroom_low_v, drive_base_headroom_high_v)
print p1db_in_low_dbm
print p1db_in_high_dbm
print p1db_out_low_dbm
print p1db_out_high_dbm
print drive_current_low_pct
print drive_current_high_pct
print drive_iref_headroom_low_v
print drive_iref_headroom_high_v
print drive_base_headroom_low_v
print drive_base_headroom_high_v
print drive_current_pct
print drive_iref_headroom_v
print drive_base_headroom_v
.endc
.end
