# Code register

## Design

arl_ctrl (`rtl/arl_ctrl.sv`) holds the 3-bit code that the gate drivers pass to both switch banks. It is three flip-flops clocked by the control bus, with an asynchronous low-active reset to 001, the nominal code of the low range. The register has no clock of its own in the product. clk comes from the chip's control bus at 100 MHz, and the bus changes load, code and rst_n from its own registers on the same clock.

| port | direction | width | use |
|---|---|---|---|
| clk | input | 1 | control bus clock, rising edge active |
| rst_n | input | 1 | asynchronous reset, active low |
| load | input | 1 | load enable |
| code | input | 3 | code from the bus |
| q | output | 3 | code to the gate drivers (bit 2 range, bits 1:0 fine step) |

| rst_n | clk | load | q after |
|---|---|---|---|
| 0 | any | any | 001, at once |
| 1 | rising edge | 1 | code |
| 1 | rising edge | 0 | q held |
| 1 | no edge | any | q held |

When rst_n rises before a clock edge, that edge already acts on load. When it rises after the edge, the edge is ignored and q keeps 001 until the next one. A release inside the flip-flop's recovery and removal window is not defined, so rst_n must come from the bus registers like the other inputs. The flow times that path as recovery and removal checks against the same budgets.

## Logic bench

`make logic` (or `bash tests/logic/run.sh`) compiles both testbenches with `iverilog -g2012` against the RTL, runs them in vvp and prints two figures:

```
failures = 0
unknown_outputs = 0
```

The failure count is the sum over both testbenches, and each failed check prints a FAIL line with its time. Outputs go to `$SIGNOFF_DIR` under signoff and to `build/logic/` otherwise. A compile error, a missing simulator, a stopped simulation (the watchdog ends a run after 1000 clock periods) or a missing summary line makes the script exit non-zero without a figure.

The testbenches drive load, code and rst_n on the falling edge of clk, half a period from the active edge, as the bus would. q is checked a quarter period after a rising edge.

`tests/logic/arl_ctrl_tb.sv` makes 52 checks:

- reset at power-up, and reset held over a clock edge with load high
- each code from 000 to 111 loaded, then held over four edges with load low while code shows its complement
- a reset asserted between edges in mid-run, checked before the next edge, and held over an edge with load high
- rst_n released 1 ns before an edge with load high (q is 001 until that edge, which loads the code)
- rst_n released 1 ns after an edge with load high (that edge leaves 001, and the next one loads)

`tests/logic/arl_ctrl_reset_tb.sv` counts every sample of q with an x or z bit as an unknown output. It asserts rst_n with load and code still unknown and no clock running, samples q 0.1 ns, 1 ns and 6 ns into reset, then over three clock edges under reset, three edges after release with load low, and a first load and its hold (13 samples). A known but wrong value counts as a failure.

We checked the testbenches against two broken copies of the RTL, outside signoff. With the reset value at 101 the bench gave 18 failures. With the reset removed altogether it gave 8 failures and 10 unknown outputs.

## Planted fault

`tests/faults/ctrl_bit2_stuck.patch` makes the register reset to 101, the high range's nominal code, so bit 2 is held at 1 after reset until the first load. It is a `[[fault]]` entry named fault_logic with `fails = "spec:logic_bench"`. The power-up, mid-run and release checks see 101 where 001 is due.

## Flow

`make flow` (or `bash flow/run.sh`) runs the stock OpenROAD flow of ORFS in `$FLOW_HOME` on the platform ihp-sg13g2, with `flow/config.mk` and `flow/constraint.sdc`. make runs inside `build/flow/` with `WORK_HOME=.`, so logs, objects, reports and results all stay there, and the script removes them first so that no old report can be read. The script then reads the figures with `python/arl/flow_reports.py` and prints them:

```
setup_slack_ns = 5.0956
hold_slack_ns = 0.1168
route_violations = 0
```

The slacks are the worst over the slow and fast corners, from `6_finish_corners.rpt`, which `flow/final_corners.tcl` writes in the flow's final report step. Each must agree within 1 ps with the worst slack of the stock finish metrics (`6_report.json`). The violations are counted in the detailed router's `5_route_drc.rpt` and must equal `detailedroute__route__drc_errors` of the route metrics. A failed step, a missing report or metric, an unparsed line or a disagreement makes the script exit non-zero.

| setting | value |
|---|---|
| clock | clk, 10 ns |
| derate | 0.95 early, 1.05 late, cells and nets |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| input delay (rst_n, load, code) | 0.5 ns min, 4.0 ns max |
| output delay (q) | 0.0 ns min, 4.0 ns max |
| input driver, output load | sg13g2_buf_4, 10 fF |
| corners | slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C), from the kit's Liberty |
| synthesis | slang front end, typical Liberty |
| die, core | 125 um x 128 um, core 90.24 um x 90.72 um |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/make_tracks.tcl`) |
| global route layer adjustment | 0.3 (`flow/fastroute.tcl`) |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| timing repair | SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN 0.1 ns, after CTS in `flow/post_cts.tcl` |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2, no decap |
| seed | OR_SEED 1, 2 threads |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`). The stock repair after CTS is therefore switched off, and `flow/post_cts.tcl` reads the constraints again with the tree built before it repairs timing. The core is far larger than the 20 cells need, because the stock power grid's TopMetal1 straps (75.6 um pitch, 13.6 um offset) need more than 54 um of core width.

## Results

The flow figures below were made by `bash flow/run.sh` and again by `signoff sim` of the flow bench on the same tree, which gave the same figures. Each run took 43 s to 50 s on 2 cores.

| figure | slow | fast | worst | limit |
|---|---|---|---|---|
| setup slack | 5.0956 ns | 5.5234 ns | 5.0956 ns | at least 0 |
| hold slack | 0.3529 ns | 0.1168 ns | 0.1168 ns | at least 0 |
| route violations | | | 0 | at most 0 |

The routed block has 20 cells in 312 um²: 3 flip-flops (sg13g2_dfrbpq_1), 3 clock buffers, 8 port buffers and 6 gates. Synthesis maps the bit that resets to 1 onto the same reset flip-flop, so bit 0 is stored inverted and an inverter drives q[0]. check_antennas found no violation after detailed routing. The logic bench, run by `signoff sim` of the logic bench, gave 0 failures and 0 unknown outputs.

We did not run the flow's `make lvs`, which fails as installed, nor the kit's DRC deck on the flow's GDS. No gate-level simulation of the flow's netlist was run, and signoff applies none of its block checks (timing, equivalence, DRC, LVS) to this register, since it has no configuration of kind block.
