# Relay-Shift operating spec: every PVT corner, RC pairing, SDC number, derate, Liberty limit and
# threshold, named once. Read by char/ (benches, Liberty), block/ (SDC, RC, STA) and tests/.
# Device speeds are stated per model section as measured (char/speeds.tcl re-measures them; tests/test_sizing.py compares):
# the combined library's header calls `sf` "slow N / fast P", but its currents are fast nfet / slow pfet.
namespace eval corners {
    # model sections of libs.tech/combined/sky130.lib.spice -> measured device speeds
    variable speeds [dict create \
        tt {nfet typical pfet typical} \
        ss {nfet slow    pfet slow} \
        ff {nfet fast    pfet fast} \
        sf {nfet fast    pfet slow} \
        fs {nfet slow    pfet fast} ]

    # RC rule files (sky130A/libs.tech/openlane) paired with each model section: slow devices with
    # maximum RC, fast with minimum. The *.calibre files are used (the *.spef_extractor ones gave
    # half the capacitance, see ../shared/notes/block-flow.md).
    variable rc [dict create \
        tt nom \
        ss max \
        ff min \
        sf nom \
        fs nom ]
    proc rc_file {section} {
        variable rc
        return "$::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get $rc $section].calibre"
    }

    # Supplies (V)
    variable vddh_nom 1.8      ;# VDDH, the hd supply
    variable vddl_list {0.5 0.3}   ;# VDDL conditions we sign off at (the range we prove)
    variable vddl_min 0.3      ;# lowest VDDL proven: Liberty input_voltage_range lower bound
    variable vddl_max 0.5      ;# highest VDDL proven: Liberty input_voltage_range upper bound

    # Liberty corners: name -> model section, temperature (C), VDDH, VDDL
    variable liberty [dict create \
        tt_027C_1v80_0v50 {section tt temp 27 vddh 1.8 vddl 0.5} \
        ss_027C_1v80_0v30 {section ss temp 27 vddh 1.8 vddl 0.3} ]

    # Sign-off simulation conditions on extracted netlists (all run in one ngspice session)
    variable signoff_sections {tt ss}
    variable signoff_temps    {27 50}
    variable signoff_vddl     {0.5 0.3}

    # Sizing check conditions (the sweep checks every one of them)
    variable sizing_sections {tt ss ff sf fs}
    variable sizing_temps    {27 50}

    # Liberty thresholds (% of the pin's own supply), as sky130_fd_sc_hd uses them
    variable input_threshold_pct  50.0
    variable output_threshold_pct 50.0
    variable slew_lower_pct       20.0
    variable slew_upper_pct       80.0
    # An output swings rail to rail when it passes both slew thresholds of its supply.

    # Liberty limits and units (units as sky130_fd_sc_hd: ns, pF, nW, mW for internal energy as pJ)
    variable time_unit ns
    variable max_transition_ns 5000000.0   ;# 5 ms: the slowest VDDL edge the ss 0.3 V table covers
    variable max_capacitance_pf 0.05       ;# 50 fF on a level-shifter output
    # max_transition of every sky130_fd_sc_hd input pin (default_max_transition 1.5 ns, sky130_fd_sc_hd__tt_025C_1v80.lib line 26): the
    # slowest 20-80 % edge a level-shifter output may give the hd cells it drives, up to max_capacitance_pf
    variable hd_max_transition_ns 1.5
    variable default_fanout_load 1.0

    # Block SDC numbers
    variable clk_period_ns   1000000.0  ;# 1 kHz sensor clock, entering through a level shifter
    variable clk_uncertainty_ns 10.0        ;# setup uncertainty (jitter of a slow sensor clock)
    variable clk_hold_uncertainty_ns 0.05   ;# hold uncertainty: launch and capture share one clock tree
    variable input_delay_frac  0.2      ;# input/output delay as a fraction of the period
    variable output_delay_frac 0.2
    variable input_transition_ns 1.0    ;# at the block's 1.8 V ports
    variable vddl_input_transition_ns 1000.0 ;# at the block's VDDL ports (a VDDL driver at tt 0.5 V)
    variable output_load_pf 0.005

    # Timing derates (OCV) applied by every STA script
    variable derate_early 0.95
    variable derate_late  1.05
}
