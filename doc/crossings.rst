Crossings
=========

The three crossings of process, supply and temperature outside the locked
corners were run once, outside CI, on commit a4ceb59 (the circuits, layout
script and benches of the final design), with::

    make layout
    make -j 3 crossings

which runs, for each crossing, ``signoff sim signoff/badvoltpad.toml
output_stage_block predriver_block receiver_block --corner CORNER --at
vdd=VDD --at temp=TEMP --samples 0 -j 3`` and writes its output to
build/crossings/NAME.txt. CORNER is the locked corner whose process models
the crossing takes. The output stage is simulated extracted from its
layout (wiring capacitance), the pre-driver and receiver from their
schematics, as in every macro bench. Each ``signoff sim`` ended with exit
status 0. The block benches have no rows of their own, so signoff judged
nothing here; the tables set each figure beside the specification's limit
where one applies. The output_stage_block runs took about 50 minutes each
(its DC sweeps through the detector's snap fall back to a transient
operating point at a few levels); the same three crossings with
``--schematic`` took about 5 minutes and gave the same figures to the
printed digits for the pre-driver and receiver.

The macro holds no kit resistor or capacitor (every device is a
sky130_fd_pr nfet or pfet), so the crossing of passives against
transistors does not apply.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Models, supply, temperature
   * - ss_1v62_85c
     - slow and hot: ss models, 1.62 V, 85 C
   * - ff_1v62_85c
     - fast and hot at low supply: ff models, 1.62 V, 85 C
   * - ss_1v98_m40c
     - slow and cold at high supply: ss models, 1.98 V, -40 C

Figures against the specification
---------------------------------

.. list-table:: Output stage (output_stage_block, extracted)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (the specification's limit, where one applies)
     - ss_1v62_85c
     - ff_1v62_85c
     - ss_1v98_m40c
   * - largest oxide voltage, pad held at 3.63 V in receive, contention and transmit low (at most 2.05 V)
     - 2.01
     - 2.01
     - 1.98
   * - receive pad current, pad at 3.63 V, nA (at most 1000)
     - 22.8
     - 104
     - 70.2
   * - NW tie in the band sweep, worst, Mohm (project row: at most 1)
     - 0.324
     - 0.331
     - 0.0914
   * - pad less NW in the band sweep, V (project row: at most 0.3)
     - 0.000911
     - 0.000466
     - 0.000307
   * - VDD less NW in the band sweep, V (no row)
     - 0.205
     - 0.072
     - 0.424
   * - TRK peak on transmit edges, V (project row: at most 0.1)
     - 0.057
     - 0.0593
     - 0.0448
   * - NW peak on transmit edges, V (no row)
     - 1.74
     - 1.72
     - 2.1
   * - detector trip, pad level, V (no row)
     - 2.09
     - 2.01
     - 2.75
   * - TXEN rise to trk_hold rise, ns (the plan's 10 ns enable time; no row)
     - 11.6
     - 7.85
     - 6.16
   * - first pad rise after TXEN, ns (no row)
     - 8.2
     - 4.09
     - 2.37
   * - output stage rise, ns (part of the 4 ns transmit delay)
     - 0.738
     - 0.428
     - 0.433
   * - output stage fall, ns (part of the 4 ns transmit delay)
     - 1.03
     - 0.734
     - 0.421
   * - pull-up at the bench's code, ohm (stretch 32 to 48 at the locked corners)
     - 42.8
     - 34.6
     - 29.4
   * - pull-down at the bench's code, ohm (same)
     - 50.3
     - 39.5
     - 25.8
   * - pull-up code for 40 ohm at this crossing (0 to 15 trims)
     - 17.9
     - 9.32
     - 3.82
   * - pull-down code for 40 ohm at this crossing (0 to 15 trims)
     - 26.3
     - 14.4
     - -0.657

.. list-table:: Pre-driver (predriver_block, schematic)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - ss_1v62_85c
     - ff_1v62_85c
     - ss_1v98_m40c
   * - logic errors (at most 0)
     - 0
     - 0
     - 0
   * - DOUT to PGATE0 fall, ns
     - 0.225
     - 0.174
     - 0.175
   * - DOUT to NGATE0 fall, ns
     - 0.588
     - 0.416
     - 0.433
   * - break-before-make gap, rising, ps (positive)
     - 125
     - 92.3
     - 59.2
   * - break-before-make gap, falling, ps (positive)
     - 200
     - 94.2
     - 120
   * - OE to TXEN rise, ns
     - 0.378
     - 0.279
     - 0.297

.. list-table:: Receiver (receiver_block, schematic)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - ss_1v62_85c
     - ff_1v62_85c
     - ss_1v98_m40c
   * - rising threshold, V (0.5 to 1.1)
     - 0.734
     - 0.711
     - 0.861
   * - falling threshold, V (0.5 to 1.1)
     - 0.602
     - 0.577
     - 0.711
   * - hysteresis, mV (at least 50)
     - 132
     - 134
     - 150
   * - RXI high level, V (project row: 150 mV over the rising threshold)
     - 1.15
     - 1.2
     - 1.37
   * - receive delay, rising, ns (project row: at most 5)
     - 1.64
     - 1.13
     - 1.03
   * - receive delay, falling, ns (project row: at most 5)
     - 3.01
     - 2.62
     - 2.07
   * - missed DIN edges (project row: at most 0)
     - 0
     - 0
     - 0

What the crossings show
-----------------------

- Every block works at every crossing: no logic error, no missed DIN
  edge, positive break-before-make gaps, and every figure that has a limit
  in the specification or a project row is within it.
- The detector's flag clears slowest at slow and hot: TXEN rising to
  trk_hold rising takes 11.6 ns at ss_1v62_85c, over the plan's 10 ns
  enable time. An earlier run of the same bench, before xreturn_lift and
  the longer return-well ties, gave 7.0 ns at tt_1v80_25c and 6.3 ns at
  ff_1v98_85c; its ss_1v62_m40c run hit the 30 minute time-out, which is
  why the bench now has 60 minutes. The pad's first rise comes 8.2 ns
  after TXEN at ss_1v62_85c. No row
  holds the enable time; the datasheet, still to be written, must state
  it at this crossing. It is recorded here and not mended.
- The trim codes are set at 1.8 V and 25 C. At these crossings the code
  that would give 40 ohm lies outside 0 to 15 for the pull-down at
  ss_1v62_85c (26.3) and ss_1v98_m40c (-0.7), and for the pull-up at
  ss_1v62_85c (17.9). That is the supply and temperature sensitivity that
  the stretch rows rout_pullup_at_corner and rout_pulldown_at_corner hold
  at the locked corners; no row applies at a crossing.
- NW runs up to 2.10 V on transmit edges at ss_1v98_m40c, 0.12 V above
  VDD, and NW sits up to 0.42 V below VDD in the band sweep there, as the
  review of the second cut found (case S4). Neither has a row.

All figures
-----------

Every figure that each bench printed, taken from the run logs with
``grep -E '^[a-z_0-9]+ *= ' build/crossings/NAME/spec/BENCH/*/run.log``
(values as printed; a measure line keeps only its first value).

ss_1v62_85c, output_stage_block::

    gate_max_receive_v=2.01
    start_state_diff_receive_v=2.13178E-10
    rx_pad_current_na=22.7941
    rx_nw_v=3.63
    rx_trk_v=3.63
    gate_max_contention15_v=2.01
    start_state_diff_contention15_v=3.40718E-10
    contention_nw_v=3.63
    contention_trk_v=3.63
    contention_trk_hold_v=5.26271E-07
    gate_max_contention0_v=2.01
    start_state_diff_contention0_v=2.65898E-10
    gate_max_low15_v=2.01
    start_state_diff_low15_v=2.23801E-10
    gate_max_low0_v=2.01
    start_state_diff_low0_v=2.23801E-10
    gate_voltage_max_v=2.01
    start_state_diff_v=3.40718E-10
    rx_vdd_nw_v=1.62
    rx_vdd_trk_v=1.62
    rx_vdd_start_state_diff_v=1.17388E-08
    rout_pulldown_ohm=50.2873
    rout_pullup_ohm=42.7584
    pulldown_base_ms=13.1065
    pulldown_unit_ms=0.45195
    pulldown_code_40ohm=26.316
    pullup_base_ms=15.0346
    pullup_unit_ms=0.556838
    pullup_code_40ohm=17.8964
    band_tie_max_mohm=3.244178e-01
    band_forward_max_v=9.113463e-04
    band_forward_vdd_max_v=2.047557e-01
    band_pad_current_max_na=7.590595e+01
    band_pad_current_min_na=-1.063419e+02
    band_tie_over_1meg_v=0
    flag_trip_v=2.091525e+00
    trk_peak_v=5.697259e-02
    nw_peak_v=1.741129e+00
    rise_delay=7.384243e-10
    fall_delay=1.026088e-09
    clear_time=1.159802e-08
    clear_trk_time=1.182500e-08
    clear_trk_pad_max_v=1.544202e+00
    first_rise_delay=8.200272e-09
    out_rise_ns=0.738424
    out_fall_ns=1.02609
    clear_ns=11.598
    clear_trk_ns=11.825
    first_rise_ns=8.20027

ss_1v62_85c, predriver_block::

    logic_errors=0.0000000000e+00
    delay_rise_pgate0_ns=4.3531980000e-01
    delay_rise_pgate4_ns=4.4290440000e-01
    delay_fall_ngate0_ns=5.8821860000e-01
    delay_fall_ngate4_ns=5.9244890000e-01
    delay_rise_ngate0_ns=1.8816790000e-01
    delay_rise_ngate4_ns=2.0144920000e-01
    delay_fall_pgate0_ns=2.2468640000e-01
    delay_fall_pgate4_ns=2.3381130000e-01
    edge_pgate0_fall_ps=2.1298200000e+02
    edge_pgate0_rise_ps=1.5776170000e+02
    edge_pgate4_fall_ps=2.1807080000e+02
    edge_pgate4_rise_ps=1.5739300000e+02
    edge_ngate0_fall_ps=6.1473910000e+01
    edge_ngate0_rise_ps=2.4207140000e+02
    edge_ngate4_fall_ps=5.4687730000e+01
    edge_ngate4_rise_ps=2.1769120000e+02
    gap_rise_ps=1.2534995480e+02
    gap_fall_ps=1.9974000000e+02
    gap_rise_base_ps=1.5202000000e+02
    gap_fall_base_ps=2.2299000000e+02
    delay_txen_rise_ns=3.7830780000e-01
    delay_txen_fall_ns=4.0435860000e-01
    input_dout_ff=2.8468172840e+01
    input_oe_ff=2.2812462963e+01
    supply_mw=4.9398449400e-02

ss_1v62_85c, receiver_block::

    threshold_rising_v=7.343689e-01
    threshold_falling_v=6.019447e-01
    hysteresis_mv=1.3242420000e+02
    rxi_high_v=1.149478e+00
    rxi_settled_v=1.283439e+00
    edge_errors=0.0000000000e+00
    din_rise_time=4.485214e-05
    din_fall_time=4.487851e-05
    delay_rise_ns=1.6400000000e+00
    delay_fall_ns=3.0100000000e+00
    pad_current_a=4.607038e-12
    pad_current_na=4.6070380000e-03

ff_1v62_85c, output_stage_block::

    gate_max_receive_v=2.01
    start_state_diff_receive_v=3.1905E-11
    rx_pad_current_na=104.271
    rx_nw_v=3.62999
    rx_trk_v=3.62999
    gate_max_contention15_v=2.01
    start_state_diff_contention15_v=8.75688E-12
    contention_nw_v=3.62999
    contention_trk_v=3.62999
    contention_trk_hold_v=3.21125E-05
    gate_max_contention0_v=2.01
    start_state_diff_contention0_v=8.0318E-12
    gate_max_low15_v=2.01
    start_state_diff_low15_v=5.04929E-12
    gate_max_low0_v=2.01
    start_state_diff_low0_v=5.04929E-12
    gate_voltage_max_v=2.01
    start_state_diff_v=3.1905E-11
    rx_vdd_nw_v=1.62
    rx_vdd_trk_v=1.61999
    rx_vdd_start_state_diff_v=1.92071E-11
    rout_pulldown_ohm=39.4816
    rout_pullup_ohm=34.5919
    pulldown_base_ms=16.6921
    pulldown_unit_ms=0.575745
    pulldown_code_40ohm=14.4299
    pullup_base_ms=18.5843
    pullup_unit_ms=0.68828
    pullup_code_40ohm=9.32132
    band_tie_max_mohm=3.306794e-01
    band_forward_max_v=4.656790e-04
    band_forward_vdd_max_v=7.197881e-02
    band_pad_current_max_na=1.035851e+02
    band_pad_current_min_na=-9.360909e+01
    band_tie_over_1meg_v=0
    flag_trip_v=2.010000e+00
    trk_peak_v=5.933070e-02
    nw_peak_v=1.723091e+00
    rise_delay=4.276146e-10
    fall_delay=7.337592e-10
    clear_time=7.847455e-09
    clear_trk_time=8.014318e-09
    clear_trk_pad_max_v=1.599608e+00
    first_rise_delay=4.087221e-09
    out_rise_ns=0.427615
    out_fall_ns=0.733759
    clear_ns=7.84746
    clear_trk_ns=8.01432
    first_rise_ns=4.08722

ff_1v62_85c, predriver_block::

    logic_errors=0.0000000000e+00
    delay_rise_pgate0_ns=3.2051910000e-01
    delay_rise_pgate4_ns=3.2682340000e-01
    delay_fall_ngate0_ns=4.1618340000e-01
    delay_fall_ngate4_ns=4.1486850000e-01
    delay_rise_ngate0_ns=1.4450460000e-01
    delay_rise_ngate4_ns=1.5033800000e-01
    delay_fall_pgate0_ns=1.7350810000e-01
    delay_fall_pgate4_ns=1.7863430000e-01
    edge_pgate0_fall_ps=1.6965740000e+02
    edge_pgate0_rise_ps=1.2576260000e+02
    edge_pgate4_fall_ps=1.7128250000e+02
    edge_pgate4_rise_ps=1.2402970000e+02
    edge_ngate0_fall_ps=4.9313710000e+01
    edge_ngate0_rise_ps=1.8847960000e+02
    edge_ngate4_fall_ps=4.7186000000e+01
    edge_ngate4_rise_ps=1.7092880000e+02
    gap_rise_ps=9.2340000000e+01
    gap_fall_ps=9.4210000000e+01
    gap_rise_base_ps=9.9630000000e+01
    gap_fall_base_ps=1.3304000000e+02
    delay_txen_rise_ns=2.7876030000e-01
    delay_txen_fall_ns=2.6618820000e-01
    input_dout_ff=2.9760913580e+01
    input_oe_ff=2.3812388889e+01
    supply_mw=5.1581091600e-02

ff_1v62_85c, receiver_block::

    threshold_rising_v=7.111636e-01
    threshold_falling_v=5.768944e-01
    hysteresis_mv=1.3426920000e+02
    rxi_high_v=1.198609e+00
    rxi_settled_v=1.367570e+00
    edge_errors=0.0000000000e+00
    din_rise_time=4.485163e-05
    din_fall_time=4.487812e-05
    delay_rise_ns=1.1300000000e+00
    delay_fall_ns=2.6200000000e+00
    pad_current_a=4.638457e-12
    pad_current_na=4.6384570000e-03

ss_1v98_m40c, output_stage_block::

    gate_max_receive_v=1.98
    start_state_diff_receive_v=7.41074E-12
    rx_pad_current_na=70.173
    rx_nw_v=3.63
    rx_trk_v=3.63
    gate_max_contention15_v=1.98
    start_state_diff_contention15_v=0.000242142
    contention_nw_v=3.63
    contention_trk_v=3.63
    contention_trk_hold_v=1.52211E-09
    gate_max_contention0_v=1.98
    start_state_diff_contention0_v=1.08941E-11
    gate_max_low15_v=1.98
    start_state_diff_low15_v=4.43157E-12
    gate_max_low0_v=1.98
    start_state_diff_low0_v=6.09235E-12
    gate_voltage_max_v=1.98
    start_state_diff_v=0.000242142
    rx_vdd_nw_v=1.98
    rx_vdd_trk_v=1.98
    rx_vdd_start_state_diff_v=5.4884E-10
    rout_pulldown_ohm=25.7666
    rout_pullup_ohm=29.4038
    pulldown_base_ms=25.5793
    pulldown_unit_ms=0.882044
    pulldown_code_40ohm=-0.656732
    pullup_base_ms=21.9244
    pullup_unit_ms=0.805652
    pullup_code_40ohm=3.81755
    band_tie_max_mohm=9.144208e-02
    band_forward_max_v=3.070753e-04
    band_forward_vdd_max_v=4.235348e-01
    band_pad_current_max_na=1.547021e+02
    band_pad_current_min_na=-3.358469e+02
    band_tie_over_1meg_v=0
    flag_trip_v=2.750085e+00
    trk_peak_v=4.477840e-02
    nw_peak_v=2.099680e+00
    rise_delay=4.333281e-10
    fall_delay=4.208581e-10
    clear_time=6.155745e-09
    clear_trk_time=6.272747e-09
    clear_trk_pad_max_v=1.979889e+00
    first_rise_delay=2.369284e-09
    out_rise_ns=0.433328
    out_fall_ns=0.420858
    clear_ns=6.15574
    clear_trk_ns=6.27275
    first_rise_ns=2.36928

ss_1v98_m40c, predriver_block::

    logic_errors=0.0000000000e+00
    delay_rise_pgate0_ns=2.8187840000e-01
    delay_rise_pgate4_ns=2.7920210000e-01
    delay_fall_ngate0_ns=4.3250190000e-01
    delay_fall_ngate4_ns=4.2636140000e-01
    delay_rise_ngate0_ns=1.2997870000e-01
    delay_rise_ngate4_ns=1.3951930000e-01
    delay_fall_pgate0_ns=1.7469030000e-01
    delay_fall_pgate4_ns=1.8057890000e-01
    edge_pgate0_fall_ps=1.3841480000e+02
    edge_pgate0_rise_ps=1.2149660000e+02
    edge_pgate4_fall_ps=1.3915280000e+02
    edge_pgate4_rise_ps=1.2120920000e+02
    edge_ngate0_fall_ps=4.1668110000e+01
    edge_ngate0_rise_ps=1.7944950000e+02
    edge_ngate4_fall_ps=3.8536270000e+01
    edge_ngate4_rise_ps=1.5996170000e+02
    gap_rise_ps=5.9220000000e+01
    gap_fall_ps=1.2012000000e+02
    gap_rise_base_ps=7.9740000000e+01
    gap_fall_base_ps=1.3714000000e+02
    delay_txen_rise_ns=2.9729420000e-01
    delay_txen_fall_ns=2.8031880000e-01
    input_dout_ff=2.8297202020e+01
    input_oe_ff=2.2666641414e+01
    supply_mw=7.2782087400e-02

ss_1v98_m40c, receiver_block::

    threshold_rising_v=8.610552e-01
    threshold_falling_v=7.108202e-01
    hysteresis_mv=1.5023500000e+02
    rxi_high_v=1.372766e+00
    rxi_settled_v=1.462667e+00
    edge_errors=0.0000000000e+00
    din_rise_time=4.485153e-05
    din_fall_time=4.487757e-05
    delay_rise_ns=1.0300000000e+00
    delay_fall_ns=2.0700000000e+00
    pad_current_a=3.629601e-12
    pad_current_na=3.6296010000e-03

