whole driver with its code register, tone gain in each range after loading its nominal code
.include spice/arl_top.spice
.include benches/iref_source.spice

vsup vdd 0 {vdd}
xiref iref vdd 0 arl_iref_source
xtop rf_in rf_out iref clk rst_n load code2 code1 code0 vdd 0 arl_top

* TONES
* -20 dBm available from 50 ohm each, 63.2 mV peak open circuit. Both run
* throughout: over a whole 2 ns window they are orthogonal.
.param tone = 63.2m
vhigh s1 0 dc 0 sin(0 {tone} 32.5e9)
vlow s2 s1 dc 0 sin(0 {tone} 28.5e9)
rsource s2 rf_in 50
rload rf_out 0 50

* CONTROL SEQUENCE, 50 PS EDGES THROUGH 100 OHM
* Reset, load 101 at 1.0 ns, measure 32.5 GHz over 3.0 to 5.0 ns, load 001 at
* 5.5 ns, measure 28.5 GHz over 7.5 to 9.5 ns. Code and load change 0.5 ns
* ahead of each clock edge, which the mux and flip-flop setup need. The range
* gates settle to 3 % of vdd in 2 ns through their resistors.
vrst r0 0 pwl(0 0 0.2n 0 0.25n {vdd})
vclk k0 0 pwl(0 0 1.0n 0 1.05n {vdd} 1.3n {vdd} 1.35n 0 5.5n 0 5.55n {vdd} 5.8n {vdd} 5.85n 0)
vload l0 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 5.0n 0 5.05n {vdd} 6.0n {vdd} 6.05n 0)
vcode2 c20 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.0n {vdd} 5.05n 0)
vcode1 c10 0 dc 0
vcode0 c00 0 dc {vdd}
rrst r0 rst_n 100
rclk k0 clk 100
rload_pin l0 load 100
rcode2 c20 code2 100
rcode1 c10 code1 100
rcode0 c00 code0 100

.control
set num_threads=1
tran 1p 9.5n 0 1p
let source_peak = 63.2m/2

* GAIN IN EACH WINDOW
let c_high = v(rf_out)*cos(2*pi*32.5e9*time)
let s_high = v(rf_out)*sin(2*pi*32.5e9*time)
meas tran high_c integ c_high from=3.0n to=5.0n
meas tran high_s integ s_high from=3.0n to=5.0n
let high_peak = sqrt(high_c^2 + high_s^2)/1n
let gain_high_db = 20*log10(high_peak/source_peak)

let c_low = v(rf_out)*cos(2*pi*28.5e9*time)
let s_low = v(rf_out)*sin(2*pi*28.5e9*time)
meas tran low_c integ c_low from=7.5n to=9.5n
meas tran low_s integ s_low from=7.5n to=9.5n
let low_peak = sqrt(low_c^2 + low_s^2)/1n
let gain_low_db = 20*log10(low_peak/source_peak)

* GATE LEVELS IN EACH WINDOW, AVERAGED OVER THE TONES
* Both ranges give some gain at either tone, so the gates show whether the
* register took each code.
meas tran high_gate2 avg v(xtop.xdriver.xcore.xbank_in_g2_13) from=3.0n to=5.0n
meas tran high_gate0 avg v(xtop.xdriver.xcore.xbank_out_g0_13) from=3.0n to=5.0n
meas tran low_gate2 avg v(xtop.xdriver.xcore.xbank_out_g2_13) from=7.5n to=9.5n
meas tran low_gate0 avg v(xtop.xdriver.xcore.xbank_in_g0_13) from=7.5n to=9.5n
let supply = v(vdd)[0]
if high_gate2 > 0.1*supply
  echo "Error: gate2 at $&high_gate2 V while code 101 is loaded"
end
if high_gate0 > 0.1*supply
  echo "Error: gate0 at $&high_gate0 V while code 101 is loaded"
end
if low_gate2 < 0.9*supply
  echo "Error: gate2 at $&low_gate2 V while code 001 is loaded"
end
if low_gate0 > 0.1*supply
  echo "Error: gate0 at $&low_gate0 V while code 001 is loaded"
end

let gain_min_db = min(gain_high_db, gain_low_db)
print gain_high_db
print gain_low_db
print gain_min_db
.endc
.end
