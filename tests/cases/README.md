# Test cases

Every file here is written by the project. The `post_*` folders come from `python3 tests/synthetic.py`, which builds piecewise-linear waveforms whose answers follow from their construction in a few lines of arithmetic, and writes them in the layout of ngspice's `wrdata` (with `wr_singlescale` and `wr_vecnames`). Each folder holds a `run.log` and a `waves.txt` as a signoff run folder would.

| Case | Contents | Expected result |
|---|---|---|
| `post_conversion` | Enable at 5 us, 150 clock cycles with rising edges at 0.501 us + k us. From edge 8 on the bits repeat 35 ones in every 64, and edges 5 to 7 carry zeros. cdiff 0.05 pF, CQ 0.5 pF, so the ideal density is 0.55. The strobe rises 5 ns after each clk edge and p2 opens 15 ns after it. CQ's plate moves 4 mV in cycle 140 and -2 mV in cycle 141, between the strobe and p2 opening, and out steps 1.5 mV at the strobe of cycle 100. In cycle 6, before the judged cycles, the plate moves 8 mV and out steps 9 mV. | `error_pct = 0.3125` (70 ones in the 128 bits from 8 us on). `wake_us = 1.501`, because the window from edge 5 holds 68 ones (1.875 %) and every later one at least 69 (1.09 %). `cq_move_mv = 4`, `strobe_step_mv = 1.5`: the steps of cycle 6 come before the judged cycles from 8 us on. |
| `post_calibration` | A search that ends at the rising edge at 64.5 us (edge 64), where busy falls 2 ns later. In the check step the integrator is reset in cycle 1 and then rises 2.25 mV in each phase 2 (CI 5 pF, VDDA 1.2 V). | `residual_ff = 9.375`, the swing of six cycles (13.5 mV) times CI / (6 VDDA). |
| `post_truncated` | The conversion record cut in the middle of a row. | Exit 1, a row with 2 values where the header names 8. |
| `post_garbled_log` | The conversion record with `cdiff_pf = 5.0e-02pF` in the log. | Exit 1, cdiff_pf is not a number. |

`ctrl_cosim.spice` runs `sabel_ctrl_cosim` alone at the typical corner for 73 us. The host signals and a fixed comparator pattern come through kit inverters from 200 Ohm sources. The pattern makes the search decide 1 0 1 1 0 0 1, so the trial codes of the seven steps are 0, 32, 16, 24, 28, 26 and 25, and the kept code is 25. After the search en is low from 66 us to 70 us. `tests/test_ctrl_cosim.py` runs it and checks the outputs at the kit inverters on the lines into the analog blocks and at the bridge for dout, busy and trim.

The `flow_reports` folders each hold four of the five reports that `python/sabel/flow_report.py` reads from a run of `flow/run.sh`, composed as short text files in the flow's layout, with only the lines that the reader parses (the commit that added them, 85a038a, does not record more of how they were made): the router's violation list `5_route_drc.rpt`, its metrics `5_2_route.json`, the corner report `6_finish_corners.rpt` and the final metrics `6_report.json`. The fifth, the power report `6_finish_power.rpt` at the converter's activity, is written by `python3 tests/synthetic.py` in OpenSTA's layout from round figures (2.1 uW at slow, 3.0 uW at fast), the same in each folder. `tests/test_flow_report.py` also makes edited copies of them.

| Case | Contents | Expected result |
|---|---|---|
| `flow_reports/clean` | No routing violation. Slow setup has the worst endpoint last (298.820 ns in the clk group, after the asynchronous group's 299.140), fast hold has it last (0.130 after 0.150), slow hold and fast setup first. The final metrics give 298.82 ns and 0.130 ns. | `violations = 0`, slack 298.82, 0.39, 299.4 and 0.13 ns (slow setup, slow hold, fast setup, fast hold), `slow_power_uw = 2.1`, `fast_power_uw = 3.0`. |
| `flow_reports/violations` | Three routing violations, in the list and in the metric. The fast hold endpoint code_reg[2]/D is required at 0.190 ns and arrives at 0.169 ns. | `violations = 3`, `fast_hold_slack_ns = -0.021`. |
| `flow_reports/garbled` | The clean corner report cut in the middle of a slow hold row. | Exit 1, unexpected line 37. |
