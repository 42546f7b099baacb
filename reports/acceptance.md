# Acceptance: every cell beside the kit's cells in one ngspice session
Made by `make acceptance` on commit 0591884 with uncommitted changes, 2026-12-18, ngspice session 1712 s (one process, one thread)

Written by `make acceptance` (signoff/sim.mk: signoff/sim/signoff_deck.tcl, signoff_meas.tcl, accept_report.tcl)
from the extracted netlists (build/signoff/ext/<cell>.spice) and the kit's own spice views. Every device
below sat in the same ngspice session, each behind its own 20-inverter driver chain (char/vddl_chain.sp,
on the supply of its input's level), all driven by one bit source (one toggle rate: one edge per window
T of the condition) and loaded alike: 5e-15 F and one hd inv_1 receiver on the output's own supply.
VDDH 1.8 V. Each device's measurements are committed beside this report (reports/acceptance/);
the stamp at its end is the sha256 of every input of the session and of each measurement file: make test fails
when today's inputs differ (make acceptance-check), and checks the figures (signoff/sim.mk).

Kit cells (never copied into the repository; a build copy of their spice view is instanced):
- lsbuf_lh_isowell_4 (sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4): the kit's up-shifter, its low side (LOWLVPWR) on VDDL; the spice view leaves the lower ground rail on the internal net a_424_82# with no path to VGND, where its CDL view (sky130_fd_sc_hd.cdl, MI4/MI25 sources on VGND) has it on VGND (../shared/notes/ngspice.md): the copy joins them
- inputiso0p_1 (sky130_fd_sc_hd__lpflow_inputiso0p_1): the kit's input isolation cell (X = A & !SLEEP) powered from VDDL with its input at VDDL, SLEEP held at 0 (passing): its output swings 0 .. VDDL

Figures: Cin = charge into A over an edge / A's swing (rise/fall); E = energy per clock cycle (0->1->0) at
the toggle rate from VDDH and VDDL, static part removed (- where X did not make both edges); tpd = A 50 % -> X 50 % of each pin's own supply,
worst of the checked edges, rise/fall of A; DCD = |tpd rise - tpd fall|; tpd idle = the same after a long
hold (one slow cycle: what a cell too slow for the toggle rate takes; NA: X did not cross within the idle
window, L + 3 T after A's edge); static = mean supply current over
the last 10 % of a hold per input state, VDDH/VDDL (10 ms at ss_0v50, 10 ms at tt_0v50, 100 ms at ss_0v30, 100 ms at tt_0v30); kickback = A's largest
reversal while the cell switches (% of A's swing, rise/fall), recross = back through 50 %: a figure of a VDDL input
(n/a for an input at VDDH, driven by a 1.8 V chain: signoff/sim/<cell>.rpt gives its reversal); swing = X passes
both Liberty slew thresholds (20.0 % / 80.0 % of its supply) and follows A in every checked window.

## tt_027C_1v80_0v30: section tt (nfet typical pfet typical), 27 C, VDDH 1.8 V, VDDL 0.3 V, window T 75 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.35/12.36 | 2795 | 11.84/19.54 | 7.7 | 11.97/19.92 | 16.2/0.3257 | 10.88/0.34 | 7.107/0.9099, no/no |
| lsclk_1 | yes | 2.196/2.197 | 304.6 | 18.5/11.79 | 6.706 | 20.01/12.02 | 3.727/0.1493 | 5.398/0.4214 | 0.8327/0.3189, no/no |
| lsdn_1 | yes | 1.427/1.427 | 1.188 | 0.6766/1.846 | 1.17 | 0.6766/1.858 | 5.12e-14/5.305 | 1.09e-14/0.2313 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.135e-09 V, low max 2.135e-09 V of 1.8 V) | 3.26/3.259 | - | NA/NA | NA | NA/NA | 8.233/0.01494 | 1838/0.01106 | 0/3.09e-05, no/no |
| inputiso0p_1 | no: X 0000 at the window ends for A 1010 (X high min 0.0006104 V, low max 0.04975 V of 0.3 V) | 0.6483/0.6475 | - | NA/NA | NA | 264.1/125.4 | 0/0.05957 | 0/0.06622 | 0.0001855/1.208e-05, no/no |

## tt_050C_1v80_0v30: section tt (nfet typical pfet typical), 50 C, VDDH 1.8 V, VDDL 0.3 V, window T 75 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.87/12.87 | 1905 | 4.118/6.693 | 2.575 | 3.996/6.709 | 56.34/1.318 | 40.13/2.754 | 5.329/1.04, no/no |
| lsclk_1 | yes | 2.244/2.244 | 351.6 | 7.702/5.114 | 2.587 | 8.064/5.017 | 8.083/0.6355 | 11.12/3.255 | 0.9093/0.2853, no/no |
| lsdn_1 | yes | 1.421/1.421 | 1.198 | 0.2158/0.7565 | 0.5408 | 0.2158/0.7569 | -7.454e-15/35.05 | 2.454e-15/0.9287 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 1111 at the window ends for A 1010 (X high min 1.8 V, low max 1.8 V of 1.8 V) | 3.365/3.365 | - | NA/NA | NA | NA/NA | 10.9/0.03754 | 3247/0.02405 | 2.467e-09/0.0001661, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.168 V, low max 2.668e-05 V of 0.3 V) | 0.6981/0.6981 | 0.7627 | 52.54/24.87 | 27.67 | 52.86/27.13 | 0/0.1137 | 0/0.1839 | 0.07233/1.194e-05, no/no |

## ss_027C_1v80_0v30: section ss (nfet slow pfet slow), 27 C, VDDH 1.8 V, VDDL 0.3 V, window T 1000 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.07/12.09 | 2177 | 62.16/112 | 49.88 | 62.23/111.1 | 5.811/0.1058 | 3.072/0.05663 | 8.289/1.227, no/no |
| lsclk_1 | yes | 2.142/2.142 | 328.9 | 89.65/29.8 | 59.85 | 92.45/29.17 | 3.124/0.03259 | 4.968/0.08216 | 0.2942/0.323, no/no |
| lsdn_1 | yes | 1.423/1.422 | 1.181 | 1.954/5.362 | 3.409 | 1.954/5.36 | 2.495e-14/0.8239 | 5.618e-15/0.07805 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.789e-09 V, low max 1.789e-09 V of 1.8 V) | 3.215/3.214 | - | NA/NA | NA | NA/NA | 5.913/0.01008 | 1488/0.01011 | 0/0, no/no |
| inputiso0p_1 | no: X 0000 at the window ends for A 1010 (X high min -0.001272 V, low max 0.02577 V of 0.3 V) | 0.6334/0.6283 | - | NA/NA | NA | NA/2087 | 0/0.04902 | 0/0.0462 | 1.923e-06/2.524e-07, no/no |

## ss_050C_1v80_0v30: section ss (nfet slow pfet slow), 50 C, VDDH 1.8 V, VDDL 0.3 V, window T 1000 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.49/12.5 | 1501 | 17.79/31.6 | 13.81 | 17.84/30.91 | 15.68/0.4691 | 7.867/0.5218 | 6.115/1.361, no/no |
| lsclk_1 | yes | 2.178/2.179 | 347.6 | 32.53/11.19 | 21.34 | 31.35/10.67 | 4.665/0.158 | 7.827/0.7143 | 1.504/0.2335, no/no |
| lsdn_1 | yes | 1.416/1.416 | 1.203 | 0.5676/2.018 | 1.451 | 0.5678/2.017 | -5.534e-15/6.43 | -3.12e-14/0.3318 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.924e-09 V, low max 1.924e-09 V of 1.8 V) | 3.319/3.319 | - | NA/NA | NA | NA/NA | 6.778/0.0106 | 1495/0.01157 | 0.0002155/0.0002789, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.2003 V, low max 1.02e-05 V of 0.3 V) | 0.6779/0.678 | 0.8307 | 656.6/354.8 | 301.8 | 657.5/357.8 | 0/0.05209 | 0/0.07311 | 3.397e-05/1.014e-05, no/no |

## tt_027C_1v80_0v50: section tt (nfet typical pfet typical), 27 C, VDDH 1.8 V, VDDL 0.5 V, window T 2.5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.78/12.79 | 348.9 | 0.341/0.5725 | 0.2315 | 0.3557/0.5902 | 16.2/0.3544 | 10.88/0.4733 | 4.959/0.5814, no/no |
| lsclk_1 | yes | 2.28/2.28 | 273.7 | 0.5983/0.4193 | 0.179 | 0.6048/0.4279 | 3.84/0.1724 | 5.397/0.582 | 0.8104/0.07561, no/no |
| lsdn_1 | yes | 1.419/1.419 | 3.237 | 0.05036/0.08911 | 0.03876 | 0.05033/0.08856 | -3.925e-16/10.01 | -1.248e-14/0.2716 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.135e-09 V, low max 2.135e-09 V of 1.8 V) | 3.415/3.415 | - | NA/NA | NA | NA/NA | 1.865e+05/0.0173 | 4.071/0.01145 | 2.86e-09/3.806e-05, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.3025 V, low max 1.857e-05 V of 0.5 V) | 0.691/0.6909 | 2.117 | 1.606/1.043 | 0.5629 | 1.619/1.103 | 0/0.06415 | 0/0.07797 | 0.005755/3.601e-05, no/no |

## tt_050C_1v80_0v50: section tt (nfet typical pfet typical), 50 C, VDDH 1.8 V, VDDL 0.5 V, window T 2.5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 13.22/13.22 | 279.6 | 0.1361/0.2368 | 0.1007 | 0.1405/0.2432 | 56.33/1.426 | 40.12/3.73 | 4.267/0.6765, no/no |
| lsclk_1 | yes | 2.341/2.341 | 282.6 | 0.2932/0.1788 | 0.1145 | 0.295/0.1773 | 8.561/0.7278 | 11.11/4.376 | 0.4382/0.1394, no/no |
| lsdn_1 | yes | 1.419/1.419 | 3.283 | 0.01938/0.04006 | 0.02068 | 0.01938/0.04071 | 3.809e-14/61.45 | -1.337e-15/1.024 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.381e-09 V, low max 2.381e-09 V of 1.8 V) | 3.451/3.451 | - | NA/NA | NA | NA/NA | 10.9/0.04995 | 3.307e+05/0.02893 | 7.8e-10/0.000119, no/no |
| inputiso0p_1 | yes | 0.7096/0.7095 | 2.393 | 0.5507/0.4026 | 0.1481 | 0.5576/0.4029 | 0/0.1403 | 0/0.2425 | 0.005778/3.896e-05, no/no |

## ss_027C_1v80_0v50: section ss (nfet slow pfet slow), 27 C, VDDH 1.8 V, VDDL 0.5 V, window T 5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.3/12.3 | 363.5 | 0.6596/1.216 | 0.5566 | 0.6856/1.245 | 5.81/0.115 | 3.072/0.07139 | 4.782/0.485, no/no |
| lsclk_1 | yes | 2.192/2.192 | 254.2 | 1.206/0.8759 | 0.3301 | 1.286/0.8852 | 3.219/0.03508 | 4.969/0.1049 | 0.06327/0.05972, no/no |
| lsdn_1 | yes | 1.409/1.409 | 3.216 | 0.1309/0.2448 | 0.1139 | 0.131/0.2444 | 1.287e-13/1.374 | 3.43e-14/0.1079 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.789e-09 V, low max 1.789e-09 V of 1.8 V) | 3.266/3.266 | - | NA/NA | NA | NA/NA | 5.92/0.01012 | 8.075e+04/0.01014 | 0/0, no/no |
| inputiso0p_1 | no: X 0??? at the window ends for A 1010 (X high min 0.08113 V, low max 0.3466 V of 0.5 V) | 0.6278/0.6273 | - | NA/NA | NA | 12.45/12.46 | 0/0.05032 | 0/0.04842 | 0.0002076/5.976e-06, no/no |

## ss_050C_1v80_0v50: section ss (nfet slow pfet slow), 50 C, VDDH 1.8 V, VDDL 0.5 V, window T 5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.73/12.73 | 280.1 | 0.2527/0.4809 | 0.2281 | 0.262/0.4719 | 15.68/0.5065 | 7.867/0.6463 | 4.094/0.5943, no/no |
| lsclk_1 | yes | 2.244/2.244 | 286 | 0.5856/0.3561 | 0.2295 | 0.6216/0.3497 | 4.776/0.181 | 7.824/0.8952 | 0.05304/0.08898, no/no |
| lsdn_1 | yes | 1.407/1.406 | 3.229 | 0.04902/0.1026 | 0.05361 | 0.04902/0.1021 | 4.013e-14/10.22 | 1.359e-14/0.3816 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 1111 at the window ends for A 1010 (X high min 1.8 V, low max 1.8 V of 1.8 V) | 3.231/3.231 | - | NA/NA | NA | NA/NA | 1.499e+05/0.01086 | 4.426/0.01194 | 1.4e-10/0, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.2585 V, low max 0.08727 V of 0.5 V) | 0.6672/0.6672 | 2.208 | 3.688/3.316 | 0.3719 | 3.747/3.44 | 0/0.05338 | 0/0.08582 | 0.0008602/1.133e-05, no/no |
inputs_sha256 9c46817856edf45b7361a2e60305ec0b5efac6df29c94f97c6c9c765e1d16943 files 34
meas_sha256_lsup_1 7948d320c562b6918afbd4afeb3dfe4940f917d42eeae23dc7f79bc6cf559815
meas_sha256_lsclk_1 616c06c1097f819001a7371152d91edd9b93fbd4a2f2b61a8d0b01445c52ecb0
meas_sha256_lsdn_1 85a3eeb0b4d889837bab60d634f3208cb66b3f40256e769d9a9ec47cff1ccbb6
meas_sha256_lsbuf_lh_isowell_4 59468a49a78115004d16004a58eb51a1314526eeb8281082dac7e1421ea865bc
meas_sha256_inputiso0p_1 d4ce35e8b7744bf189f557109e3f62d78b61272871b9e9820c24ac61ea9d6645
meas_sha256_ref_none 86ac4d47b1f8163a212a9008af0d52527f31787444a5c7d45f822d6f1cbea462
meas_sha256_ref_cap 410fa35101afd143084fed223017d6799571b9d18727341fd8ac4319ead74221
