Design review
=============

The first review of the plan found ten faults (DR1 to DR10). A second review of the plan
and the specification added six cases, which were read, not simulated, and we ran the
shortest simulation for each one that bears on a built block. A review of the plan changes
after the first landing found four more (DR11 to DR14), and a review of the sizer's new
search axes and the shared floorplan found five (DR15 to DR19). These tables keep all of
them that are built, with the fix or the reason for none and the test or run that covers
each.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR1
     - high
     - Rfb of 4.6 to 5.0 kOhm misses 72 dBOhm at slow_lowr and fast, where rppd is 0.89
       to 0.91 of nominal.
     - The sizer takes Rfb from the Zt row at both low-resistor corners, with the kit's
       sheet resistance and temperature coefficients per corner (5870 Ohm nominal).
     - ``ac`` at all five corners in ``signoff run``. ``size-tables-rfb-1`` rejects the
       hand design at 5.0 kOhm at slow_lowr, and ``kit-rppd-corner-*`` check the corner
       resistance against ngspice.
   * - DR2
     - high
     - Closing taps alone does not widen the input range, because the photocurrent comes
       out of the input device's current.
     - Each closed tap also closes a switched rppd load to vdd, and the supply current
       row is judged at every tap.
     - ``op`` prints the supply current at each of the four settings. ``range`` gives
       the reach of every setting at every corner (470.4 uA at slow, 500 uA elsewhere)
       and ``pam4`` the level error at the setting the window picks (10.77% at slow).
       Both miss their stretch rows at slow and stay in the pending list with their
       figures.
   * - DR3
     - medium
     - Benches run only in the dark miss the bandwidth loss and the PSRR at the
       window-top photocurrent.
     - ``ac`` and ``noise`` print every figure dark and lit, and the sizer judges every
       candidate in both states. The lit point was a fixed window top (100 uA at maximum
       gain, twice that per tap below, up to 500 uA) and is now each setting's own
       step-down edge at the corner (DR15).
     - ``ac`` and ``noise`` in ``signoff run``, and ``make check-predict`` at the window
       top. ``psrr`` reads 89 to 102 dB dark and 19.1 to 41.1 dB lit on the extracted
       layout, so the stretch row stays pending (``tia:spec:psrr``).
   * - DR4
     - medium
     - Peaking from the damping of equation 6.13 reads low, since equation 6.11 drops a
       1/A0 term.
     - Peaking is measured from the simulated response. The sizer uses the exact
       second-order form of equations 6.10 and 6.5.
     - ``ac``. ``response-*`` compare the sizer's peaking with a single-pole behavioural
       deck at damping 0.5, 0.38 and 0.9 (within 0.01 dB), and ``make check-predict``
       compares it with the schematic at tt.
   * - DR5
     - medium
     - A controller with up and down swapped is not caught when only the final tap error
       is printed.
     - Not built yet. The AGC bench must print the tap error at every plateau.
     - AGC issue (``tia:spec:agc_tap_error`` pending).
   * - DR6
     - medium
     - A fixed level near a window edge misses the corner where the loop hops.
     - Not built yet. A slow ramp over the whole range at every corner.
     - AGC issue (``tia:spec:agc_limit_cycle`` pending).
   * - DR7
     - medium
     - A saturated TIA drives ``inp`` negative and its output folds back into the AGC
       window.
     - ``range`` prints the current at which the output at maximum gain falls back
       below VH. For the sized design it is 911.4 uA at slow and 999.6 uA at
       fast_highr, and there is none up to 1 mA at the other corners, so the output
       reads above VH from below 100 uA to past 500 uA at every corner.
     - ``range`` in ``signoff run``. ``bench-range-foldback-*`` check the measurement
       on a stand-in whose peak lies just above and just below VH.
   * - DR8
     - medium
     - Views built from an old run's figures.
     - Not built yet. Views run before sign-off and the datasheet after it.
     - Views issue (``platiq:views:*`` pending).
   * - DR9
     - low
     - A full gm/ID grid is too large to build or load.
     - Eleven VDS values and 144 sweeps make six tables of about 5 MB each, 31 MB in all.
       The lookup loads one device at one condition at a time, and the process that
       loads all six in turn peaked at 109 MB.
     - ``make tables`` and ``make check-tables``, timed with their peak memory in the CI
       time document.
   * - DR10
     - low
     - Gate and Miller capacitance use up the input budget before wiring and taps.
     - The sizer recomputes C_T per corner from the candidate's gate and Miller
       capacitance until it settles, and writes it into the sizing file (1.31 to
       1.42 pF for the sized design).
     - ``ac`` after extraction, which includes the wiring. ``make check-predict``
       compares the gate and Miller part with an ngspice operating point at tt (252.2
       against 252.4 fF in the dark).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - Case
     - Status
     - Failing case
     - What we found, and the fix
     - Test or run
   * - 1
     - not built yet
     - Full-depth data at 500 uA average can hold the AGC at maximum gain, because the
       output folds back at the 1 mA peaks and the averaged output falls below VL.
     - It holds for the hand design. At maximum gain and the slow corner the DC
       differential output is 0.85 V at 0.5 mA and 0.28 V at 1 mA, so 0/1 mA data
       averages near 0.14 V. The AGC bench must run the burst and ramp with full-depth
       data, and the averaged output at maximum gain must read above VH for such data.
     - AGC issue (``tia:spec:agc_tap_error`` pending, with this rule). ``range``
       prints the quasi-static data mean of every setting at 500 uA. For the sized
       design at slow it is 0.164, 0.146, 0.185 and 0.254 V at settings 0 to 3, so an
       averaging detector still fails this case.
   * - 2
     - still open
     - The range row treats the average photocurrent as DC, so a tap that clips its data
       peaks passes.
     - It held for the hand design, whose lowest tap was linear over a data swing only
       up to about 340 uA average. The range bench now judges the whole swing, from
       zero to twice the average, by the chord transimpedance. With its switched loads
       the sized design reaches 470.4 uA at slow and 500 uA at the other corners.
       Holding 1 mA peaks at slow with resistive loads costs more supply current than
       the supply row allows.
     - ``range`` in ``signoff run`` (``tia:spec:input_range`` pending with its figure).
       ``bench-range-band-*`` check the 1 dB edge just inside and just past.
   * - 3
     - not built yet
     - The ramp counts only extra changes, so an AGC that never reaches the lowest gain
       passes.
     - The ramp must print the difference from three changes for each direction, and
       the tap error at the 500 uA top and at zero.
     - AGC issue (``tia:spec:agc_limit_cycle`` pending, with this rule).
   * - 4
     - not built yet
     - The AGC controller has no 3.3 V logic cells, since the kit's cells are 1.2 V
       sg13_lv cells.
     - Gates and a flip-flop drawn in sg13_hv devices, characterised and used to map
       ``agc_fsm``, before the tile.
     - ``tile:*`` pending, with this rule.
   * - 5
     - already handled
     - A DC cancellation loop driven from the averaged output removes the level that
       the AGC reads.
     - The TIA widens its range with switched loads, and has no cancellation loop.
     - Netlist and LVS of ``tia``.
   * - 6
     - not built yet
     - The equalizer's benches have no output load, and nothing holds its input to the
       150 fF that the TIA benches assume.
     - The equalizer's benches must carry a stated driver input load, and a check must
       hold its input capacitance with wiring to 150 fF per side.
     - ``ctle:*`` pending, with this rule.

Review of the plan changes after the first landing
--------------------------------------------------

Sign-off moved from Magic's extraction to klayout-pex after the first landing, and this
review found four faults in that move (DR11 to DR14).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR11
     - high
     - signoff simulates a project's own netlist as written, and the unreduced
       klayout-pex netlist makes every transient several times slower than Magic's.
     - ``make pex`` reduces the RC network with klayout-pex's TICER at 0.1 ps, which
       leaves 327 of 3,086 resistors. ``make check-pex`` holds the reduced netlist's
       Zt to 0.1 dB and bandwidth to 2% of the unreduced one at tt, dark and lit (both
       agree to 0.001 dB and 0.01%).
     - ``make check-pex`` in ``make test``. ``make pex-cost`` times a 1 us transient
       with 100 Mb/s data on every netlist, outside CI. In the work tree of feba941 it
       took 4.96 s per simulated us on the schematic, 51.45 s on Magic's netlist,
       52.46 s on the reduced and 369.39 s on the unreduced klayout-pex netlist. The
       AGC issue sets its bench lengths from these figures.
   * - DR12
     - high
     - With full-depth data the lower taps fold back too, so the loop can stop two taps
       short of the right one.
     - Not built yet. It belongs to the AGC issue.
     - AGC issue (``tia:spec:agc_tap_error`` pending).
   * - DR13
     - medium
     - klayout-pex leaves the models' ``pre_layout=1``, which adds an estimate of the
       overlap and fringe capacitance on top of the extracted wiring.
     - ``bin/platiq extract`` writes ``pre_layout=0`` on every sg13_hv MOS.
       ``pex-extract-pre-layout`` checks each MOS line. At tt the bandwidth on the
       klayout-pex netlist is within 1.6% of Magic's, where a scratch run of the same
       deck with ``pre_layout`` left at 1 read 7.3% lower than with 0.
     - ``make check-pex`` holds the klayout-pex bandwidth at tt within 4% of Magic's,
       dark and lit.
   * - DR14
     - medium
     - A fault that changes the schematic or layout leaves a stale klayout-pex netlist,
       which signoff refuses, so the row ends in an error and the fault is not caught.
     - Both TIA faults run ``make pex`` in their ``build`` line.
     - ``faults`` in ``signoff run``: in the run of feba941 with ``extracted`` set,
       ``feedback_halved`` fails ``zt_max_gain`` (66.64 dBOhm at slow_lowr) and
       ``feedback_shorted`` fails ``lvs`` (inp shorted to outp, inn to outn).
       That ``feedback_halved`` edited a line of the sizing file and would no longer
       apply once the sizer chose another design. The patch now halves the main
       feedback resistor of both halves where platiq reads the sizing for the
       netlist, testbenches and layout (``platiq::design::load``), and leaves the
       taps and the sizer alone. ``tests/faults.test`` checks the halved XRFBP,
       XRFBN and layout length for the committed sizing and a second one. The new
       patch has not been through a ``signoff run`` yet.

The DC sweeps for case 1 were plain ngspice runs of the hand design's netlist at 5 uA and
10 uA steps, outside the project's benches. The figures for DR2, DR3, DR7 and cases 1
and 2 that name a bench come from the whole ``signoff run`` (signoff 1.6c) of commit
92574c0 on the extracted layout of the sized design.

Review of the sizer's new axes and the shared floorplan
-------------------------------------------------------

This review worked its cases with ngspice runs on the first sized schematic and found five
faults. Four are fixed. DR16 (folded resistors extracted high) belongs to the shared
floorplan, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR15
     - high
     - The loop leaves a setting where the averaged output reaches VH, and that current
       moves with the corner, so fixed window tops tuned the 4-PAM figure (4.6% to
       10.2% for the same circuit at slow) instead of judging the circuit.
     - The window tops left the design file. The ``range`` bench and the sizer find each
       setting's step-down edge at every corner, the first crossing of VH plus an
       assumed 20 mV detector offset, and ``ac``, ``noise``, ``psrr`` and ``pam4``
       judge their lit figures there (``pam4`` also on a 25 uA grid at the setting the
       loop holds).
     - ``bench-edge-1`` and ``bench-edge-2`` against a stand-in with known crossings,
       ``bench-edge-never`` and ``bench-edge-dark`` (an error and no figure),
       ``bench-ac-lit``, ``bench-psrr-*`` and ``bench-pam4-1`` at the edges,
       ``size-tables-edge-*``, ``size-edges-*`` (least and greatest over the corners in
       both orders), ``size-tables-tops-1`` (two lists of tops give the same
       predictions and decks) and ``make check-predict`` (edges at tt within 10%).
       In the ``signoff run`` at ff4af70 on klayout-pex the edges are 73.8 to 94.9,
       149.5 to 195.8 and 308.9 to 418.5 uA for settings 0 to 2, within 1.6% of the
       sizer's, and 4-PAM reads 9.41% at slow (pending).
   * - DR17
     - medium
     - The offset was benched at maximum gain only, while the AGC decides at every tap.
     - ``mc`` prints the offset at every setting, and ``bin/platiq check-offset`` gives
       each and the step from one setting to the next. The sizer predicts the offset
       at every setting from the kit's mismatch parameters and holds the greatest to
       the offset row, and check-offset compares each setting with the samples.
     - ``bench-mc-2``, ``offset-settings-*`` and the per-setting offset tests. On the
       30 samples of the run at ff4af70 the offset is 8.47 to 9.34 mV at three sigma
       over the settings and its step 0.58 to 0.87 mV. With rhigh switched loads, at
       6a1e935, it is 11.57 to 12.26 mV (the sizer's 11.06 to 11.53 mV) and its step
       4.20 to 5.91 mV.
   * - DR18
     - medium
     - The sizer took every load switch at tt and 50 mV (1,155 Ohm for 12 um), while at
       slow in use it is 1,881 Ohm, which moves the predicted reach.
     - Every closed switch, load switch and both devices of each transmission gate, is
       looked up at its own DC operating point at each corner, repeated until the
       half and its switches agree.
     - ``size-tables-switch-1``: the hand design's 4 um load switch at slow, setting 3,
       480 uA is 1,901 Ohm in the sizer against 1,881 Ohm in ngspice (1,177 Ohm at tt
       and 50 mV), and its tap 3 gate 538 against 543 Ohm, with the tables to a VSB of
       2 V and the switch's conductance interpolated between the table's VDS points.
       The supply current at fast of the design at 6a1e935 reads 4.34 mA predicted and
       4.24 mA after extraction.
   * - DR19
     - medium
     - With the range, 4-PAM and offset predictions in the search, each candidate costs
       several times the binding rows, so the count bound would cut the search and the
       least area would depend on the order of the search.
     - The sizer walks its candidates in order of drawn area. A group whose taps are
       not sized yet enters at the floor of its area and is replaced by its members at
       their own areas. Each candidate is judged on the binding rows corner by corner,
       stopping at the first miss, and only one that meets them all gets the offset,
       then the range and 4-PAM figures. The first to meet every row is the least
       area. A candidate that runs out of bias passes over the ones it dominates (same
       core and taps, no more share, no wider load switch, no lower VH). A reached
       bound is reported with the count and the least area left, and a stretch row
       that no candidate met is set aside with its best figure.
     - ``size-walk-1`` to ``size-walk-9`` on stand-ins (least area in both orders, a
       costly miss and the next candidate winning, the bound cutting the search, a
       group entering at its members' areas, starvation in both directions),
       ``size-fallback-*`` (a row set aside with its best figure, in both orders),
       ``size-costly-*`` (just inside and just past each new margin) and
       ``size-tables-run-2`` (a bound of one evaluation). The whole sizer takes the
       time given in CI time, section gm/ID tables in the sizer.
