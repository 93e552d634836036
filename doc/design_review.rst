Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and
a second review of the plan added R15 and R16. A third round, on the plan for drawing the core, the model
and the logic, added R17 to R26; its reviewer also ran the power-down checker on an amplifier written
after the published power-down example. A fourth round, on the built design and on the plan beyond the
specification (the faster checker, ESD pulse benches, leakage under mismatch and the 1.8 V
electrode-bias channel), added R27 to R40. The bias channel's four findings (R32 to R34 and R37) are
covered by its own rows since it was built. Each line gives the failing case as it was worked, its severity,
the fix, and the test or run that covers it now. "Schematic" runs are ``signoff sim`` or ``signoff run``
on the schematic netlists, "extracted" runs simulate the drawn ``buffer_core`` after extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An ungated decode closes channel 2 in power-down at sel = 10, and a checker that tries only sel = 00
       and 11 reports about 1 mV.
     - serious
     - The power-down checker runs every select code, 972 cases a corner then and 5832 with sel2.
     - Checker test with an ungated decode, flagged at sel = 10 only.
   * - R2
     - Extraction writes drain and source in any order, so a diode unit written ``d=vss g=dA s=dA`` is no
       longer found and its mirror goes unchecked.
     - serious
     - Drain and source are an unordered pair in merging, grouping and comparison; the groups found must
       equal the list committed with the design.
     - Checker test with one unit swapped; group-list check in every pdpairs run.
   * - R3
     - A planted fault that drops a load-mirror pull-down cannot fail pd_pairs, because the freed drain
       leaks to within millivolts of vss.
     - serious
     - The planted fault drops the ``fb`` pull-up, whose node leaks towards ``out`` at vss against ``inp``
       at vdd. The checker's own asymmetric test is built the same way.
     - ``[[fault]]`` drop_fb_pullup (fails spec:pd_pairs); checker test of an asymmetric pull-down.
   * - R4
     - With the pair's n-well on its common source, 0.15 V in at ff_hot leaves the pair 2.2 Ut of Vsd, and
       a 12 mV gap at the CS gate uses the whole function row.
     - serious
     - Pair n-well at vdd, pair L = 1 um for a high \|Vtp\|, load mirror at low overdrive. The pair keeps
       0.35 V of Vsd at ff_hot with 0.15 V in.
     - Function row at every corner, which prints the pair's Vsd at each slot.
   * - R5
     - One minimum lv device leaks more than the 5 nA pin budget at ff_hot.
     - serious
     - Per-device leakage table, rppd of 1.5 kOhm so the lv secondaries stay at 0.15 um, hv primaries
       sized from what is left. ESD strength is not verified yet.
     - Leak row at ff_hot; per-device table in the input path note.
   * - R6
     - A selected pin at vdd puts the full supply across three unselected inner switches whose middle nodes
       are shunted to vss.
     - serious
     - Unselected middle nodes are shunted to ``out`` (bootstrapped T-switch).
     - Leak bench, selected pin swept to vdd.
   * - R7
     - Dummies tied to the common source read vss on their gates in power-down and would be grouped with
       the pair.
     - minor
     - Devices with shorted diffusions are dropped before grouping.
     - Checker test with common-source dummies; the pair's two end dummies in ``buffer_core``.
   * - R8
     - The mode-change overlap is not bounded by the 10 kOhm source: vdd reaches ``out`` through the pull-up,
       an inner gate and a shunt for about a gate delay.
     - minor
     - None to the circuit. The wake and powerdown benches print the peak supply current and the charge
       into the selected pin at each change.
     - Wake and powerdown benches (``signoff sim`` at tt, ss_cold and ff_hot, extracted core): 0.32 to
       0.87 mA peak at wake and 0.24 to 0.63 mA at entry to power-down. Up to 0.135 pC leaves the selected
       pin at wake, which is ``inp`` falling from vdd to the input, and under 0.001 pC moves at entry.
   * - R9
     - Slew and settling were budgeted too optimistically; at 1 MHz and 50 deg settling reaches about
       2.05 us.
     - minor
     - Targets of 1.5 MHz and 60 deg at every corner. The first cut has 1.8 to 2.1 MHz and 72 to 80 deg.
     - Settle rows at every corner.
   * - R10
     - The load-mirror pole was left out of the phase budget.
     - minor
     - CS pole placed at 3 times the unity-gain frequency or more.
     - Stability rows with the whole buffer, mirror pole included.
   * - R11
     - An NMOS link switch in the PMOS reference diode is off at ss_cold, and the bias rings for about 10 us
       after wake-up.
     - minor
     - A 1/2 um PMOS link switch.
     - Wake row at ss_cold.
   * - R12
     - The power-down shares of the ESD clamps and ``ctrl`` were too small.
     - minor
     - Per-device power-down table; ``ctrl`` is twelve kit cells.
     - Powerdown row at ff_hot; the shares come from ``make shares`` on the schematic (see R18).
   * - R13
     - Headroom was checked at one end of the input range only.
     - minor
     - As R4.
     - As R4.
   * - R14
     - CI time depended on whether signoff runs benches in parallel.
     - minor
     - One timed run of the whole CI, recorded in the README.
     - The README's CI time.
   * - R15
     - The 0.15 V headroom was budgeted at ff_hot, while slow NMOS, fast PMOS, 1.08 V and 70 C is worse, and
       no locked corner shows it.
     - serious
     - The pair was sized against that crossing. It keeps 0.29 V of Vsd there, and the function error is
       0.13 mV.
     - Crossing corner sf_hot_low in ``crossings/crossings.toml`` (``make crossings``), function row.
   * - R16
     - An unselected pin's leakage depends on the selected pin: with the selected pin at vdd, ``out`` and the
       unselected middle node follow it, and the outer gate of a pin at 0 V holds most of the supply.
     - minor
     - The leak bench sweeps every unselected pin with the selected pin at 0 V and at vdd; the input path
       note lists the outer gate's share (0.94 nA at ff_hot).
     - Leak row at ff_hot, figures ``i_unselected_sel_low_max_na`` and ``i_unselected_sel_high_max_na``.
   * - R17
     - Both load-mirror drains of the published amplifier, before its fix, are held only by leakage in
       power-down. They settle within 0.2 mV of each other at tt, so the checker passed the mirror, while
       the balance that sets them moves with mismatch, light and corner.
     - serious
     - A matched terminal on a net of its own that moves when a small current is forced into it is
       reported as floating, whatever its voltage. A net that both devices share is not flagged.
     - Checker tests ``floating_mirror_drain`` (flagged although equal) and ``floating_shared_source``
       (not flagged).
   * - R18
     - The powerdown bench averaged the currents of six core devices by name. Extraction renames them, so
       the measures fail and the power-down row goes missing at every corner.
     - serious
     - The powerdown bench probes only sources and nets. The device shares moved to
       ``benches/powerdown_shares.sp``, run on the schematic by ``make shares`` and recorded in the input
       path note.
     - Powerdown row on the extracted core at every corner (``make check``).
   * - R19
     - The checker's group list named devices, which extraction renumbers, so the extracted core gave three
       missing and three extra groups; with the layout key the row would also be judged on one view only.
     - serious
     - Groups are named by the labelled nets of their role and their unit count. The pdpairs bench runs
       the checker on the schematic and on the extracted netlist and gives the worse figure.
     - Checker test ``renumbered_devices``; the pdpairs row, which prints both views at every corner.
   * - R20
     - The planted fb pull-up fault patched only the schematic, so once drawn either the extracted core
       still held the pull-up or lvs failed, which is a crash and no catch.
     - serious
     - The patch removes ``MUFB`` from the schematic and from the layout script together.
     - Fault ``drop_fb_pullup`` in ``signoff/lucamux.toml``, caught by pd_pairs, whose checker flags the
       floating ``fb`` on both views.
   * - R21
     - ``make check`` ran ``signoff/lucamux.toml`` only, so drc, lvs and the extracted offset row of the
       drawn core would never run in CI.
     - serious
     - ``make check`` runs ``signoff run`` on every configuration in ``signoff/`` that is not a limits file
       and fails if any fails.
     - The CI log, which shows a verdict for ``lucamux.toml`` and for ``buffer_core.toml``.
   * - R22
     - The model used its crossover frequency as the loop gain. K / (s (1 + s/p2)) crosses at wc with
       margin PM only for K = wc / sin(PM) and p2 = wc tan(PM); with K = wc the model settles about 11% slow.
     - serious
     - K and p2 as above, from wc and PM at the end of the range where each step finishes.
     - ``tests/model.test.tcl`` (the model alone against closed-form settling within 1%), and the
       model_settling row at every corner.
   * - R23
     - Kit pad diodes stopped the checker until the ESD library was included by hand, and a relative work
       folder left ngspice without the kit's start-up file.
     - minor
     - The ESD library is read like the standard cells, and every folder given to ngspice is absolute.
     - Checker tests ``kit_pad_diode`` and ``relative_folder``.
   * - R24
     - The leaf schematics were labels without wires, so a reader could not follow the signal.
     - minor
     - Every leaf is redrawn with wires, with its size comments kept.
     - The wired schematics of all five leaves, pictured in the datasheet (``make plots``); lvs matches
       ``buffer_core``'s against its layout.
   * - R25
     - The stretch row was missed at 1.13 mV, and a 30-sample sigma has a standard error of about 13%.
     - minor
     - The offset budget sizes for 0.8 mV: pair 4 x 8/1 um and load mirror 2 x 3/9 um a side.
     - Row offset_sigma_stretch, and offset_sigma in ``signoff/buffer_core.toml`` on the extracted core.
   * - R26
     - A sel change is not make-before-break: into the electrode-bias channel ``inp`` is driven by no
       channel until ``g4`` rises (datasheet, Modes, for the times).
     - minor
     - Accepted: no row asks for make-before-break, and the 10 kOhm sources absorb the charge within the
       slew time.
     - The settle bench prints the charge into the newly selected pin; every settling row.
   * - R27
     - Under local mismatch the leak row fails: 30 fixed-seed samples of the worst pin states at ff_hot
       ranged from 3.21 to 5.62 nA, since a single 0.15/0.13 um secondary NMOS spreads its off-current over
       more than a decade.
     - serious
     - Secondaries stacked two high at 0.3/0.13 um, narrower hv primaries beside the kit's ESD diodes.
     - Row input_leakage_mismatch (every one of 30 samples under 5 nA at ff_hot, ``leak_mismatch`` bench).
   * - R28
     - Lengthening the lv secondaries to cut their mismatch would raise the nominal pin current to about
       6.3 nA, because the lv threshold falls with length in this kit.
     - serious
     - Stacking instead of length; a resize is kept only when both leak rows pass.
     - Rows input_leakage and input_leakage_mismatch.
   * - R29
     - Under 2 kV HBM the pad cell's pulse current went through 0.15 um lv secondaries (31 to 42 mA/um)
       and a 1 um rppd, with more leakage and pin capacitance than the kit's analog pad.
     - serious
     - The kit's ESD diode pair, two of each, as the pulse path beside 100 um hv clamps, and a 2 kOhm rppd
       2 um wide. The cell is judged against the kit's analog pad in the same run.
     - Rows esd_pos_vss_pad, esd_neg_vss_pad, esd_pos_vdd_pad and esd_neg_vdd_pad with their ``_res``
       rows, and the planted fault drop_esd_diodes, which fails esd_neg_vss_pad.
   * - R30
     - The kit's PSP junctions grow only linearly past IMAX, so MOS clamp and secondary currents at 1 A are
       artefacts, and the IO library's own pad diodes carry only milliamps.
     - serious
     - The pulse path runs through the esd.lib diodes, which have a forward fit, in our cell and in the
       reference pad. MOS clamp and secondary currents are printed, not judged.
     - The ESD benches, which print every clamp device's current.
   * - R31
     - Replacing the checker's push by ``.tf`` or AC runs saves nothing, because each starts from a fresh
       operating point.
     - serious
     - Nets that closed switches hold at the case's own operating point are not pushed. Every case is a
       point of one DC sweep a worker, which starts from the point before, and the remaining nets are
       pushed net by net across the cases. The budget is 60 s a corner for both views, 120 s with the
       pull-up fault in.
     - The checker's pushed and held counts and its time in the signoff log; checker tests
       ``chain_of_switches_held``, ``switch_to_floating_node``, ``weak_switch_pushed``.
   * - R32
     - A transmission gate at the bias pin has about 180 kOhm at 0.9 V with 1.62 V of drive, so a 1 MOhm
       divider behind it reads about 18% low.
     - serious
     - An hv NMOS foot switch under the lower arm and an hv NMOS tap switch, both at low channel voltage.
     - Rows bias_gain_error (at most 0.18% at every corner) and bias_settle_up, bias_settle_down (0.55
       to 0.68 us), ss_cold included.
   * - R33
     - With vdd off, a cross-coupled level shifter keeps whatever state it reached when vdd_bias came up,
       and one state turns the bias channel on while the chip sleeps.
     - serious
     - A vdd detector on vdd_bias that forces the drive low, shown by transients with vdd_bias first.
       ``t_in`` is tied by an hv NMOS from ``g4_b``, since the planned lv tie from ``ctrl`` is dead
       while vdd is down.
     - Rows bias_sequence_g4, bias_sequence_t_in and bias_sequence_line; the planted fault
       ``drop_vdd_detector`` fails bias_sequence_g4.
   * - R34
     - A gain row taken at 0.675 V would mostly measure the buffer's offset (0.47% of the reading).
     - serious
     - Gain as the slope between 0.9 V and the corner's top input, so the offset drops out.
     - Rows bias_gain_error and bias_gain_sigma (0.12% over 30 samples at tt).
   * - R35
     - CI spent two thirds of its 1596 s on one planted fault, with 17 minutes a view at ss_cold.
     - serious
     - As R31. The pull-up fault now costs one pushed net a case.
     - The CI time in the README, and the checker's time a corner in the signoff log.
   * - R36
     - The overlap figures of R8 were out of date.
     - minor
     - Restated from the wake and powerdown benches' printed output (R8 above).
     - Wake and powerdown benches.
   * - R37
     - The bias benches would drive the line to 1.8 V while vdd_bias is 1.62 V at ss_cold.
     - minor
     - The top input at each corner is the lower of 1.8 V and vdd_bias.
     - The channel's benches drive the line to the lower of 1.8 V and vdd_bias; the device-rating rows
       at ss_cold.
   * - R38
     - A switch away from a pin at vdd settled in 1.5 to 1.8 us, close to 2 us, and no row held it.
     - minor
     - A row of our own at every corner, away from a pin at vdd and from one at 0 V, to a channel at
       0.15 V.
     - Rows settle_rail_vdd and settle_rail_gnd (``settle_rail`` bench).
   * - R39
     - The gate antenna diode of the kit's supply clamp stalls every HBM transient near 0.6 ns, positive
       zaps crawl without capacitance at the pin, and the IO cells' substrate is not tied.
     - minor
     - A bench model of the supply clamp from the same kit parts without that diode, 1 pF at the pin,
       ``sub!`` tied to vss, each stated in the benches.
     - The ESD benches' run times in their logs.
   * - R40
     - Holding the pad cell's resistor current to the reference pad's simulated one would score a harder
       secondary as worse, since the reference's secondary diodes barely conduct in the model.
     - minor
     - The resistor is held to the reference's design point, its pad peak less one diode drop across
       584 Ohm and 1 um. Core-side peaks and secondary currents are printed, not judged.
     - Rows esd_pos_vss_res, esd_neg_vss_res, esd_pos_vdd_res and esd_neg_vdd_res.
