# invamp on sky130: datasheet

Written by tools/datasheet.tcl from signoff run signoff/invamp_sky130.toml at commit 2828232. Every figure is simulated on the extracted netlist. The code is the trim code that the ac bench chose at the corner by simulating all eight, and a margin is the distance to the limit as a share of the limit.

## Rows at every corner

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 4 | 41.84 | +39.5 % | 49.8 | +94.5 % | 89.61 | +49.3 % | 38.88 | +35.2 % |
| ss_n40 | 7 | 43.5 | +45.0 % | 28.48 | +11.2 % | 89.15 | +48.6 % | 13.48 | +77.5 % |
| ss_27 | 5 | 42.39 | +41.3 % | 45.78 | +78.8 % | 89.53 | +49.2 % | 33.5 | +44.2 % |
| ss_125 | 1 | 39.86 | +32.9 % | 33.48 | +30.8 % | 90.05 | +50.1 % | 41.78 | +30.4 % |
| tt_n40 | 7 | 43.15 | +43.8 % | 40.08 | +56.6 % | 89.07 | +48.5 % | 19.94 | +66.8 % |
| tt_125 | 1 | 39.27 | +30.9 % | 37.83 | +47.8 % | 90.04 | +50.1 % | 50.13 | +16.4 % |
| ff_n40 | 7 | 42.71 | +42.4 % | 54.78 | +114.0 % | 88.99 | +48.3 % | 28.95 | +51.8 % |
| ff_27 | 3 | 41.26 | +37.5 % | 45.04 | +75.9 % | 89.8 | +49.7 % | 37.5 | +37.5 % |
| ff_125 | 0 | 38.66 | +28.9 % | 32.08 | +25.3 % | 90.21 | +50.3 % | 45.62 | +24.0 % |

The settling, supply rejection and GBW prediction rows (psrr and gbw_prediction are stretch rows, which gate nothing):

| corner | code | settle.t_settle_ns (ns) | margin | psrr.psrr_1k_db (dB) | margin | ac.gbw_pred_err_pct (%) | margin |
|---|---|---|---|---|---|---|---|
| tt_27 | 4 | 35.95 | +76.0 % | 5.202 | -87.0 % | 6.023 | +59.8 % |
| ss_n40 | 7 | 44.9 | +70.1 % | 5.446 | -86.4 % | 9.574 | +36.2 % |
| ss_27 | 5 | 38.88 | +74.1 % | 5.23 | -86.9 % | 8.249 | +45.0 % |
| ss_125 | 1 | 52 | +65.3 % | 5.278 | -86.8 % | 6.664 | +55.6 % |
| tt_n40 | 7 | 37.91 | +74.7 % | 5.441 | -86.4 % | 6.677 | +55.5 % |
| tt_125 | 1 | 45.79 | +69.5 % | 5.258 | -86.9 % | 4.657 | +69.0 % |
| ff_n40 | 7 | 29.6 | +80.3 % | 5.405 | -86.5 % | 4.33 | +71.1 % |
| ff_27 | 3 | 39.79 | +73.5 % | 5.17 | -87.1 % | 4.292 | +71.4 % |
| ff_125 | 0 | 55.68 | +62.9 % | 5.234 | -86.9 % | 1.014 | +93.2 % |

At 0 C and 75 C (the other corners of a process give the same figures):

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 5 | 44.04 | +72.0 % | 28.69 | +52.2 % |
| tt_27 temp=75 | 2 | 40.68 | +58.9 % | 41.96 | +30.1 % |
| ss_27 temp=0 | 6 | 45.58 | +78.1 % | 28.07 | +53.2 % |
| ss_27 temp=75 | 3 | 41.81 | +63.3 % | 40.59 | +32.3 % |
| ff_27 temp=0 | 4 | 49.01 | +91.4 % | 34.15 | +43.1 % |
| ff_27 temp=75 | 1 | 37.53 | +46.6 % | 41.28 | +31.2 % |

## Mismatch

40 mismatch samples at tt_27, each trimmed by its own eight-code search: the unity-gain frequency ranges from 38.4336 to 50.5599 MHz.

![Monte Carlo histogram](sky130_mc.png)

## Against code

![ugf against code](sky130_ugf_code.png)

![current against code](sky130_idd_code.png)

## Open items

None.
