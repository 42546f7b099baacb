# Acceptance: every cell beside the kit's cells in one ngspice session
Made by `make acceptance` on commit 0df1ed7, 2026-12-18, ngspice session 1158 s (one process, one thread)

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
| lsup_1 | yes | 12.35/12.35 | 2616 | 11.84/19.54 | 7.692 | 11.97/19.92 | 16.2/0.3257 | 10.88/0.34 | 7.108/0.9099, no/no |
| lsclk_1 | yes | 2.196/2.197 | 321.3 | 18.5/11.84 | 6.655 | 20.01/12.02 | 3.727/0.1493 | 5.398/0.4214 | 1.577/0.3638, no/no |
| lsdn_1 | yes | 1.427/1.427 | 1.174 | 0.6766/1.82 | 1.143 | 0.6766/1.858 | 5.12e-14/5.305 | 1.09e-14/0.2313 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.135e-09 V, low max 2.135e-09 V of 1.8 V) | 3.26/3.259 | - | NA/NA | NA | NA/NA | 8.233/0.01494 | 1838/0.01106 | 0/3.111e-05, no/no |
| inputiso0p_1 | no: X 0000 at the window ends for A 1010 (X high min 0.000618 V, low max 0.04979 V of 0.3 V) | 0.6483/0.6475 | - | NA/NA | NA | 264.1/125.4 | 0/0.05957 | 0/0.06622 | 0.0001857/1.278e-05, no/no |

## tt_050C_1v80_0v30: section tt (nfet typical pfet typical), 50 C, VDDH 1.8 V, VDDL 0.3 V, window T 75 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.87/12.87 | 1711 | 4.117/6.704 | 2.587 | 3.996/6.709 | 56.34/1.318 | 40.13/2.754 | 5.33/1.047, no/no |
| lsclk_1 | yes | 2.244/2.244 | 352.4 | 7.702/5.156 | 2.546 | 8.064/5.017 | 8.083/0.6355 | 11.12/3.255 | 1.599/0.3274, no/no |
| lsdn_1 | yes | 1.421/1.421 | 1.18 | 0.2157/0.7451 | 0.5294 | 0.2158/0.7569 | -7.454e-15/35.05 | 2.454e-15/0.9287 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 1111 at the window ends for A 1010 (X high min 1.8 V, low max 1.8 V of 1.8 V) | 3.365/3.365 | - | NA/NA | NA | NA/NA | 10.9/0.03754 | 3247/0.02405 | 1.333e-09/0.0001764, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.168 V, low max 2.671e-05 V of 0.3 V) | 0.6981/0.6981 | 0.7628 | 52.54/24.87 | 27.67 | 52.86/27.13 | 0/0.1137 | 0/0.1839 | 0.01121/1.32e-05, no/no |

## ss_027C_1v80_0v30: section ss (nfet slow pfet slow), 27 C, VDDH 1.8 V, VDDL 0.3 V, window T 1000 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.08/12.08 | 2177 | 62.15/112 | 49.87 | 62.23/111.1 | 5.811/0.1058 | 3.072/0.05663 | 8.285/1.224, no/no |
| lsclk_1 | yes | 2.142/2.142 | 356.1 | 89.64/29.84 | 59.8 | 92.45/29.17 | 3.124/0.03259 | 4.968/0.08216 | 1.585/0.3403, no/no |
| lsdn_1 | yes | 1.423/1.422 | 1.175 | 1.954/5.327 | 3.373 | 1.954/5.36 | 2.495e-14/0.8239 | 5.618e-15/0.07805 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.789e-09 V, low max 1.789e-09 V of 1.8 V) | 3.215/3.214 | - | NA/NA | NA | NA/NA | 5.913/0.01008 | 1488/0.01011 | 3.333e-11/1.437e-12, no/no |
| inputiso0p_1 | no: X 0000 at the window ends for A 1010 (X high min -0.001271 V, low max 0.02578 V of 0.3 V) | 0.6334/0.6282 | - | NA/NA | NA | NA/2087 | 0/0.04902 | 0/0.0462 | 0.0001038/2.446e-07, no/no |

## ss_050C_1v80_0v30: section ss (nfet slow pfet slow), 50 C, VDDH 1.8 V, VDDL 0.3 V, window T 1000 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.5/12.5 | 1469 | 17.76/31.56 | 13.8 | 17.84/30.91 | 15.68/0.4691 | 7.867/0.5218 | 6.017/1.352, no/no |
| lsclk_1 | yes | 2.178/2.178 | 345 | 32.51/11.2 | 21.31 | 31.35/10.67 | 4.665/0.158 | 7.827/0.7143 | 1.616/0.3111, no/no |
| lsdn_1 | yes | 1.416/1.416 | 1.182 | 0.5672/1.982 | 1.414 | 0.5678/2.017 | -5.534e-15/6.43 | -3.12e-14/0.3318 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.924e-09 V, low max 1.924e-09 V of 1.8 V) | 3.319/3.319 | - | NA/NA | NA | NA/NA | 6.778/0.0106 | 1495/0.01157 | 0.01703/0.0002789, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.2003 V, low max 1.02e-05 V of 0.3 V) | 0.678/0.678 | 0.8308 | 656.6/354.8 | 301.8 | 657.5/357.8 | 0/0.05209 | 0/0.07311 | 0.02668/1.013e-05, no/no |

## tt_027C_1v80_0v50: section tt (nfet typical pfet typical), 27 C, VDDH 1.8 V, VDDL 0.5 V, window T 2.5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.79/12.79 | 337.5 | 0.3412/0.5728 | 0.2316 | 0.3557/0.5902 | 16.2/0.3544 | 10.88/0.4733 | 4.956/0.5843, no/no |
| lsclk_1 | yes | 2.28/2.28 | 275.7 | 0.5989/0.4199 | 0.179 | 0.6048/0.4279 | 3.84/0.1724 | 5.397/0.582 | 0.6892/0.08035, no/no |
| lsdn_1 | yes | 1.419/1.419 | 3.202 | 0.05037/0.0873 | 0.03692 | 0.05033/0.08856 | -3.925e-16/10.01 | -1.248e-14/0.2716 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.135e-09 V, low max 2.135e-09 V of 1.8 V) | 3.415/3.415 | - | NA/NA | NA | NA/NA | 1.865e+05/0.0173 | 4.071/0.01145 | 4.64e-09/4.041e-05, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.3025 V, low max 1.85e-05 V of 0.5 V) | 0.691/0.6909 | 2.116 | 1.606/1.043 | 0.563 | 1.619/1.103 | 0/0.06415 | 0/0.07797 | 0.00576/3.612e-05, no/no |

## tt_050C_1v80_0v50: section tt (nfet typical pfet typical), 50 C, VDDH 1.8 V, VDDL 0.5 V, window T 2.5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 13.22/13.22 | 269 | 0.1363/0.2371 | 0.1008 | 0.1405/0.2432 | 56.33/1.426 | 40.12/3.73 | 4.262/0.6916, no/no |
| lsclk_1 | yes | 2.341/2.341 | 281.3 | 0.2939/0.179 | 0.1149 | 0.295/0.1773 | 8.561/0.7278 | 11.11/4.376 | 0.5753/0.166, no/no |
| lsdn_1 | yes | 1.419/1.419 | 3.244 | 0.01938/0.03923 | 0.01985 | 0.01938/0.04071 | 3.809e-14/61.45 | -1.337e-15/1.024 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 2.381e-09 V, low max 2.381e-09 V of 1.8 V) | 3.451/3.451 | - | NA/NA | NA | NA/NA | 10.9/0.04995 | 3.307e+05/0.02893 | 9e-10/0.0001175, no/no |
| inputiso0p_1 | yes | 0.7096/0.7096 | 2.393 | 0.5506/0.4025 | 0.1481 | 0.5576/0.4029 | 0/0.1403 | 0/0.2425 | 0.005447/4.041e-05, no/no |

## ss_027C_1v80_0v50: section ss (nfet slow pfet slow), 27 C, VDDH 1.8 V, VDDL 0.5 V, window T 5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.3/12.3 | 356 | 0.6601/1.217 | 0.5567 | 0.6856/1.245 | 5.81/0.115 | 3.072/0.07139 | 4.778/0.486, no/no |
| lsclk_1 | yes | 2.192/2.192 | 252.4 | 1.207/0.8785 | 0.3287 | 1.286/0.8852 | 3.219/0.03508 | 4.969/0.1049 | 0.6851/0.0673, no/no |
| lsdn_1 | yes | 1.409/1.409 | 3.182 | 0.1309/0.2395 | 0.1086 | 0.131/0.2444 | 1.287e-13/1.374 | 3.43e-14/0.1079 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 0000 at the window ends for A 1010 (X high min 1.789e-09 V, low max 1.789e-09 V of 1.8 V) | 3.266/3.266 | - | NA/NA | NA | NA/NA | 5.92/0.01012 | 8.075e+04/0.01014 | 0/1.167e-12, no/no |
| inputiso0p_1 | no: X 0??? at the window ends for A 1010 (X high min 0.08081 V, low max 0.3462 V of 0.5 V) | 0.6278/0.6274 | - | NA/NA | NA | 12.45/12.46 | 0/0.05032 | 0/0.04842 | 0.0002076/6.965e-06, no/no |

## ss_050C_1v80_0v50: section ss (nfet slow pfet slow), 50 C, VDDH 1.8 V, VDDL 0.5 V, window T 5 us

| cell | swing | Cin r/f (fF) | E (fJ) | tpd r/f (us) | DCD (us) | tpd idle r/f (us) | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) | kickback r/f (%), recross |
|---|---|---|---|---|---|---|---|---|---|
| lsup_1 | yes | 12.73/12.73 | 273.6 | 0.2532/0.4813 | 0.2281 | 0.262/0.4719 | 15.68/0.5065 | 7.867/0.6463 | 4.083/0.5986, no/no |
| lsclk_1 | yes | 2.244/2.244 | 265.8 | 0.5873/0.358 | 0.2293 | 0.6216/0.3497 | 4.776/0.181 | 7.824/0.8952 | 0.6544/0.1469, no/no |
| lsdn_1 | yes | 1.406/1.406 | 3.218 | 0.04904/0.1019 | 0.05286 | 0.04902/0.1021 | 4.013e-14/10.22 | 1.359e-14/0.3816 | n/a (A at VDDH) |
| lsbuf_lh_isowell_4 | no: X 1111 at the window ends for A 1010 (X high min 1.8 V, low max 1.8 V of 1.8 V) | 3.231/3.231 | - | NA/NA | NA | NA/NA | 1.499e+05/0.01086 | 4.426/0.01194 | 2.6e-10/5.48e-13, no/no |
| inputiso0p_1 | no: X ?0?0 at the window ends for A 1010 (X high min 0.2584 V, low max 0.08622 V of 0.5 V) | 0.6672/0.6672 | 2.208 | 3.688/3.316 | 0.3728 | 3.747/3.44 | 0/0.05338 | 0/0.08582 | 0.0008593/1.569e-05, no/no |
inputs_sha256 f537d16d05a076edd804298ffa37fcbdbb8e4c7456c440825eb9e723fb37db8f files 34
meas_sha256_lsup_1 2463799551f60ccf062f6bd434fb9046dae316e6612d35a5e8a1f4a2ce9007d2
meas_sha256_lsclk_1 1877eb5ed53cc48d6ea9ed45711dc287b9292ff890816079646086f3f0a1971b
meas_sha256_lsdn_1 9d14ca5889fa92769f483f2ad1842737d2900f080148c7458e47cde6281c9489
meas_sha256_lsbuf_lh_isowell_4 b6d3419303b304b56384e332d76dd82f0e3706f725c7fc93e9c47560ff484e69
meas_sha256_inputiso0p_1 d82c0b7f9d1b8fbdea11742c2854e687393822cf06cdfad18bede47a58468f60
meas_sha256_ref_none c1bab6ab74e255875b02eeec8fcc7eb616ddb6f4d556bf0ed72b000a7ec9e020
meas_sha256_ref_cap b573c37e7ed097a6df3ebe1c58fa2eaecbb8b924e621b3a7eea24d810a7bf5ba
