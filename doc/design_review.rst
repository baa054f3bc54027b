Design review
=============

The plan of ALAP went through two reviews by reading and hand calculation before any circuit existed. The first gave findings R1 to R8, and the second gave cases S1 to S4. Every case of those two holds for the plan as written; S3 was also reproduced in simulation, and the others follow from the plan's circuits and sequences as described. The first cut of the circuit was then reviewed by simulation, which gave cases C1 to C11. A third review read the drawn core, the model and the controller (D1 to D6), and the plan for drawing every block and assembling the macro was reviewed by reading (L1 to L5, M1 to M3). A fourth review ran the drawn signal path and CI on a clean clone (R1 to R5 of that review); its cases have a table of their own below, because their names repeat those of the plan's review. The table gives the fix that the circuit carries and the bench or run that covers it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ss_cold, VDD 3.15 V, Vin 1.3 V: the diamond's output NMOS with its body on the substrate needs a gate above what the P input follower can reach, so the pad stops between 1.6 and 1.8 V.
     - serious
     - All four diamond devices have their body tied to their source, the NMOS in isolated p-wells (modelled with the kit's isolbox diode).
     - dc bench at ss_cold (transfer and gain_error rows); ``make oplist``, which lists every device of alap_ana at ss_cold with Vin at 1.0 and 1.3 V and counts those with less than 100 mV between vds and vdsat (the saturation row, 0 at every corner in the sign-off run named in the README).
   * - R2
     - EN falls after active operation; GP, GN, the booster outputs, Z and the diamond's output gates keep their charge, so about 0.6 mA keeps flowing.
     - serious
     - bias_en also drives switches that pull GP, the PMOS cascode gates and the P output gate to VDD, and GN, the NMOS cascode gates, Z and the N output gate to VSS. Y is held at VSS by the selector.
     - supply bench, power-down current read 1.1 us after bias_en falls from active operation (powerdown_current row).
   * - R3
     - Phase margin budgeted at the largest Rf; at the lowest Rf (bcs, -10 C) the loop crosses near 300 MHz and the inductive X input leaves 30 to 45 deg.
     - serious
     - The margin is set at ss_cold_lowr. The follower is Miller compensated (see S3), and 0.8 pF at Z with 800 ohm in series sets the current-feedback crossing near 120 MHz at tt (see C2 and C3).
     - stability bench at every corner, with its Tian probes at loop-break pins that alap_core brings out and alap_ana joins (cfa_phase_margin row).
   * - R4
     - Running the controller at transistor level in wake, supply and testmode, with mismatch samples, would exceed CI's time.
     - serious
     - Only the wake bench runs alap with the controller; the other benches drive alap_ana through kit buffers. One wake run at ss_cold took 136 s (`signoff sim signoff/alap.toml wake --corner ss_cold`, 2026-12-25).
     - the wall time printed by .ci/run, 1112 s for the whole run with every configuration and the drawn macro extracted, on a clean clone on this 8-core machine (2026-12-26, 02:26 UTC).
   * - R5
     - Through the current-feedback loop the follower's load becomes (Rf || Rg)(1 + wc/s), which a leaf-cell bench does not see.
     - minor
     - The follower and booster probes sit inside alap_ana with every other loop closed.
     - stability bench (follower_phase_margin and rgc_phase_margin rows).
   * - R6
     - The test-mode budget left out the foot switch and VREF's source resistance and understated copy mismatch.
     - minor
     - Foot switch of 25 ohm at ss_hot; VREF from 2 ohm in every bench, the datasheet's worst (see C11); mismatch terms added by RSS.
     - testmode bench at every corner and in 20 mismatch samples (test_mode and test_mode_mismatch rows).
   * - R7
     - Wake-up margin was 40 ns; a stopped CLK and a short EN low pulse were undefined.
     - minor
     - The clamps release three cycles after the synchroniser; EN low clears the sequence asynchronously; the datasheet states that CLK must run during wake-up.
     - wake bench with EN at the worst clock phase (wake_up row, and the project row wake_release); the controller's logic bench in Icarus, on the RTL and the gate netlist, with EN rising at several phases of the clock, EN low pulses shorter and longer than a cycle during wake-up, and CLK stopped and restarted (logic_bench row, planted fault selector_order).
   * - R8
     - Without VDD_CORE a shifter whose inputs are both low can start in either state.
     - minor
     - Each shifter has a weak always-on pull-up on the node that sets its complement and a pull-down, gated by that node, on the other, so both inputs low gives the power-down state.
     - coreloss bench (see S1); the power-up case was run outside CI at every corner with VDD ramps of 10 ns to 100 us.
   * - S1
     - ALAP active, then VDD_CORE removed: both pull-downs of each shifter turn off, the cross-coupled latch keeps its state, bias_en stays high and about 3.5 mA keeps flowing.
     - serious
     - The weak pull-up on the floating latch node flips a set latch once its pull-down is gone, and neither weak device conducts in the power-down state.
     - coreloss bench, which removes VDD_CORE from an active buffer at 1 us and reads VDD current from 2.6 us (core_loss_current row, 2 uA).
   * - S2
     - The wake row compares the pad with its own settled value, so a buffer that never wakes, or one whose sel_probe and sel_tap are swapped, passes at 0 mV.
     - serious
     - The wake bench runs at Vin 1.3 V, where the right output (1.85 V) differs from the power-down level, checks the settled pad against 2 Vin - 0.75 V, then raises TEST in the same run and checks the tap's predicted value through the controller.
     - wake bench (wake_settled and wake_tap rows, 2% each).
   * - S3
     - The follower's loop gain is (Rf || Rg)/(wL), so L of 50 nH puts its crossing near 1 GHz, beyond the X pole at ss_hot; a larger L takes margin from the current-feedback loop.
     - serious
     - Simulation confirmed it, and worse: compensated by gate capacitance alone, the follower is unstable when the current-feedback loop is opened, so neither margin can be read. Miller capacitors of 1.5 pF from X to GP and GN make the follower's crossing load-independent (about 70 MHz), and the capacitor at Z keeps the current-feedback crossing near 125 MHz. Note that the copies now also carry the Miller current, which the plan's estimate of L did not include.
     - stability bench at every corner; in the sign-off run named in the README, with the drawn macro extracted, the smallest margins are 55.0 deg for the current-feedback loop (ss_cold_lowr), 51.5 deg for the follower (ff_hot) and 67.0 deg for the weakest booster (tt). The Miller capacitance is now 2.45 pF on GN alone (see D1, R3 of the review of the drawn signal path, and the failure notes).
   * - S4
     - After wake-up a user stops CLK; a later change of TEST then never reaches the selectors.
     - minor
     - The datasheet's pin table and tester procedure state that CLK must run for at least six rising edges after every change of TEST (two synchroniser stages and three selector steps need five).
     - datasheet; the logic bench changes TEST with CLK stopped and checks that the selectors follow once it restarts (logic_bench row).
   * - C1
     - The boosters drove the X-side cascode and the copy's cascode from one line, so the follower loop undid the regulation and Z had 0.99 times a plain cascode's resistance.
     - serious
     - The X-side cascodes have boosters of their own (four loops in all), regulating MN_X and MP_X's drains to VRN and VRP like the copies'. The loops' margins are in the stability bench.
     - zres bench at every corner (project row zres_ratio, at least 100); stability bench (rgc_phase_margin and the four rgc_*_pm_deg figures); planted fault joined_cascode_lines, caught by zres_ratio.
   * - C2
     - Without the Z capacitor the loop oscillates at every Rf tried.
     - serious
     - Cz stays as the dominant-pole capacitor, now at the alap_core level with 800 ohm of rppd in series for phase at the crossing. The boosters have no capacitor. The datasheet lists every capacitor and its job.
     - ac and stability benches; the datasheet's capacitor table.
   * - C3
     - Current-feedback margin of 45.7 deg at ss_cold_lowr, before extraction.
     - serious
     - Cz with its series zero, the Miller capacitors and the fold currents were set for 55 deg on the schematic. After the flatness repair the current-feedback loop reaches it on the schematic at every corner, 55.7 deg at ff_hot and 56.3 deg at ss_cold_lowr at least (`signoff sim signoff/alap.toml stability --schematic`, 23:08 to 23:14 UTC); the trade against bandwidth is written in the failure notes. With the drawn macro extracted the worst margin is 55.0 deg (ss_cold_lowr, in the run named in the README). The stability bench takes the worst of Vin 1.0, 1.15 and 1.3 V, and the ac bench prints peaking.
     - stability bench at every corner with the drawn blocks extracted (cfa, follower and rgc phase margin rows); project row peaking (at most 1 dB).
   * - C4
     - The step bench saw only the rising edge; the falling edge settled in 17.3 ns.
     - serious
     - The step goes up and back down; settle_ns is the slower edge, and 0.1% settling is printed beside it.
     - step bench (step_settling row) and settle.py's tests.
   * - C5
     - The wake row sampled one instant, while the clamp release moved the pad by 43 mV.
     - serious
     - wake_error_mv is the largest distance from the settled value from EN + 250 ns until TEST rises; the bench prints when the pad last left the 15 mV band. The replicas' parking devices switch late, the clamps open through 100 kohm, and NBIAS and PBIAS are decoupled.
     - wake bench (wake_up row, and the project row wake_release, at most 5 mV).
   * - C6
     - make main failed on a fresh machine without matplotlib.
     - serious
     - The Python packages are pinned in requirements.txt, which make deps installs before the main job and the tests.
     - make main and make check on a clean clone with an empty HOME.
   * - C7
     - Pad offset sigma of 9.3 mV under mismatch.
     - serious
     - Copies and output devices were taken to 160/1 um and the fold sinks to 144/2 um, which gave 4.1 mV. The saturation repair (D2) later narrowed MN_X to 64/1 um, MP_X to 80/1 um and the pair to 85/0.5 um, which gave 6.2 mV on the schematics and 4.0 mV with the four signal-path blocks extracted; after the flatness repair the drawn macro gives 4.4 mV (``make mismatch``, 2026-12-26, 01:53 UTC). The aim of 3 mV sigma is not met; the attempts are in the failure notes, and the project row pad_offset_sigma judges it on the dc bench's 20 samples (3.27 mV), open in the open items.
     - dc bench in 20 mismatch samples (project rows transfer_mismatch and pad_offset_sigma); make mismatch (100 samples, in doc/mismatch.md).
   * - C8
     - Supply rejection at 1 MHz of 44 to 48 dB with no known cause.
     - minor
     - A supply-injection run per block found the bias block and the core as the two largest paths, which largely cancel, with the diamond's path adding to what is left (doc/crossings.md). PBIAS is now decoupled to VDD.
     - make psrr-paths; psrr bench at every corner (supply_rejection row).
   * - C9
     - The stability bench could not tell an unstable closed loop.
     - minor
     - Every stability run first steps the closed loop by 5 mV and fails unless the ringing decays and the pad settles.
     - stability bench; ringdown.py's tests.
   * - C10
     - Low-voltage cascode sinks sat 75 to 99 mV above saturation.
     - minor
     - The saturation figure counts devices with less than 100 mV of margin; NCAS, PCAS, VRN and VRP were moved to give it.
     - oplist bench at every corner (project row saturation).
   * - C11
     - Benches drove VREF from 1 ohm where the datasheet allows 2 ohm.
     - minor
     - Every bench drives VREF from 2 ohm.
     - benches/fixture.spice, used by every bench.
   * - D1
     - Supply rejection of 42.0 dB at 1 MHz at ss_cold_lowr (41.7 dB at the ss_lowr_lowv crossing), with a mechanism that a split by block can't name.
     - serious
     - Each bias and control line was cut at its driver and driven alone, and its term at the pad (its own sensitivity times the ripple it carries) was added to VDD's direct path with every line held. No line mattered (PBIAS, the largest, alone gave 71.5 dB at tt). The residue was the Miller capacitor from GP to X: GP must move with VDD while X stays with the input, so the first stage had to feed that capacitor the ripple current. The Miller capacitance went mostly to GN at this step (4.2 pF, with 0.6 pF on GP), and with the flatness repair it sits on GN alone (2.45 pF), so the rejection at 1 MHz is at least 67.8 dB at every crossing with the drawn blocks extracted in ``make crossings`` (23:06 to 23:20 UTC). The table is in the corner crossings document.
     - psrr bench at every corner, which also prints the rejection at 10 and 100 MHz (supply_rejection row); ``make psrr-lines``, whose table is in the corner crossings document (section Supply rejection line by line).
   * - D2
     - At ff_hot a device of the signal path sat 42 mV into triode and the fold sinks 15 mV above saturation, because the stack above GN and below GP had about one Vgs of MN_X or MP_X to share.
     - serious
     - MN_X and MP_X with their copies narrowed to 64/1 and 80/1 um, which lifts GN and GP's Vsg, the fold cascodes and the PMOS mirror widened or shortened for a lower vdsat, the mirror branch's PMOS class-AB device removed because p1 now sits above GP, and NCAS and PCAS generated at about six times the cascodes' density over a smaller rppd drop, so that they follow the cascodes' vdsat rather than the resistor corner. The copy matching lost to the narrower devices raised the pad offset sigma from 4.1 to 6.2 mV; that aim of the project is open.
     - oplist bench at every corner with the drawn macro extracted (project row saturation): no device short, the least margin 111 mV at ff_hot, in the run named in the README.
   * - D3
     - CI took 1677 s with one block drawn, near its 30-minute aim, with five blocks still to draw.
     - serious
     - The stability, zres and model benches first solve the closed circuit's operating point once and start every deck that opens a loop from it with .nodeset lines, so Newton no longer falls back to gmin stepping in each deck (about 8 s each at tt before, about 1 s after, with the same margins). Their decks save only the nodes that are read, the stability sweep starts at 10 kHz, zres sweeps 10 mHz to 100 Hz around its 1 Hz reading, and the closed-loop kicks step at 20 ps. ``make check`` runs the tests and every configuration side by side, each into its own folder.
     - the wall time that .ci/run prints: 1112 s on a clean clone on this 8-core machine with every block and the macro drawn (2026-12-26, 02:26 UTC), against 687 s with four blocks drawn and 1677 s in the review's run with one.
   * - D4
     - The core's layout script carried a hand copy of every device, so a size changed in a schematic reached the layout only as an LVS failure.
     - minor
     - One row module reads every drawn block's devices from its SPICE and draws device rows, dummies, rings, resistors, capacitors and straight tracks. Each block's script holds only its placement and matching.
     - LVS of every drawn block in each configuration; the module's tests.
   * - D5
     - The loop margins were not run at the corner crossings.
     - minor
     - ``make crossings`` runs the stability bench with the other benches at every crossing.
     - ``make crossings`` on the drawn macro (2026-12-26, 01:53 to 02:13 UTC): the least margins are 54.0 deg for the current-feedback loop and 50.4 deg for the follower (ff_hot_lowv), and 67.0 deg for the weakest booster (tt). The table is in the corner crossings document.
   * - D6
     - The model's settling had no slew limit (6.8 ns to 1% at tt against the circuit's 11.4 ns), and the probe-window table is used to plan measurements.
     - minor
     - The model's step is slew-limited: X follows a large step as a ramp at the first stage's current over the Miller capacitance, with both read from the circuit at the corner, and the ramp drives the model's linear response. The model bench prints its 1% settling per edge and the slower one (model_settle_ns). The model settles faster than the circuit at every corner but ff_hot, because it leaves out how the gate nodes return to rest after the slew; the model's reference page says so, and the datasheet sets both side by side.
     - model bench at every corner; with the drawn macro extracted, at tt the model gives 7.4 ns against the step bench's 8.2 ns, and 11.2 against 9.9 ns at ff_hot (the model bench in the run named in the README, the step bench at five corners from 02:05 to 02:11 UTC); the probe-window record (``make model-window``, 2026-12-26, 02:14 UTC).
   * - L1
     - A flat macro buries the nets that the loop benches cut or drive, so the current-feedback margin, the model's bandwidth and the Z-resistance row can't be measured and their planted faults go unseen.
     - serious
     - One script draws the macro twice. alap_macro brings out every net that a bench cuts or drives as a pin: the core's X and XFB with the feedback network's X end (FBX), OUT with Rf's pad end (FBOUT), the core's Z with the diamond's input (ZD), and the four booster pairs. signoff/alap.toml judges every row on alap_macro extracted. alap_ana is the same drawing with each pair joined by a TopMetal1 strap; its schematic instantiates alap_macro and joins the pairs, so every bench keeps instantiating alap_ana and the loop benches open the loops at its xmac instance. The model's noise groups are taken from each device's model and nets, which the flat extraction keeps, since it numbers the devices.
     - stability, zres and model benches at every corner in CI with alap_macro extracted (cfa, follower and rgc phase margin rows, zres_ratio, model_bandwidth); planted faults joined_cascode_lines (a booster pair joined wrong at the xmac instance) and cz_transposed, caught by zres_ratio and model_bandwidth_planning; signoff/alap_macro.toml on the closed drawing (bandwidth row, DRC, pex and the LEF abstract).
   * - L2
     - Magic can't extract the kit's isolbox, and dropping the isolated wells would lose about 0.3 pF at OUT.
     - serious
     - ``make layout`` builds the diamond's netlist for simulation from Magic's extraction of every transistor with one isolbox per drawn well added at its drawn size (0.42 pF on OUT at tt), and the netlists of alap_macro and alap_ana the same way, with the wells found through the placed diamond. The sign-off command's own LVS can't read isolbox in the schematic, so that item is open with a tool reason, and ``make lvs-wells`` stands in: the kit's KLayout deck matches the diamond, and every well ring is checked to overlap its buried layer.
     - ``make lvs-wells`` in CI; pex of alap_diamond; ac bench in signoff/alap_diamond.toml (bandwidth row).
   * - L3
     - Each ohm in series with either feedback chain moves the gain by 0.05%, and a capacitance-only extraction can't see it.
     - serious
     - Rf and Rg units are interleaved with dummies at both ends, and every joint of both chains is the same Metal2 strap over the same Via1 cuts. The rule script solves each chain's metal and cuts as a resistor mesh with the kit's typical sheet and via resistances.
     - project rows feedback_wiring (at most 1 ohm between the chains), feedback_rf_units and feedback_rg_units in signoff/alap_fbnet.toml; the rule script's tests.
   * - L4
     - CI would run past 30 minutes once every block and the macro had a configuration of its own.
     - serious
     - The bias block's row is active_current on the short supply bench, not a wake run. ``make check`` starts the tests and all eight configurations together, each into its own log and run folder, and the long benches (stability, model, wake) run inside signoff/alap.toml alone.
     - the wall time that .ci/run prints, 1112 s for the run named in the README, on this 8-core machine.
   * - L5
     - The planted layout fault patched the device table that the row module replaces.
     - serious
     - The planted fault now drops the last drain column of every unit in the row module, a slip that only the drawing carries.
     - planted fault layout_drain_column, caught by LVS of alap_core in signoff/alap_core.toml.
   * - M1
     - The diamond's matched pairs crossed device types.
     - minor
     - XM1 is drawn beside XM5 and XM2 beside XM6, with the same finger width, length and orientation, each NMOS follower in an isolated p-well.
     - layout script of the diamond; its LVS and ``make lvs-wells``.
   * - M2
     - Seven and thirteen divider units can't share one centroid in a row of twenty.
     - minor
     - The divider row has 21 places with a dummy in the middle, and the seven units below the tap and the thirteen above have one centroid exactly, with dummies at both ends.
     - layout script of the selector; testmode bench in signoff/alap_insel.toml (test_mode row).
   * - M3
     - A block's own configuration would run the other drawn blocks as schematics without wire loads.
     - minor
     - Every block's configuration lists all six drawn blocks with their layouts.
     - signoff/alap_core.toml, alap_diamond.toml, alap_fbnet.toml, alap_insel.toml, alap_bias.toml and alap_lshift.toml.

Review of the drawn signal path
-------------------------------

The fourth review ran CI on a clean clone and the anchor benches at tt with the diamond, the feedback network and the selector drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On a machine whose python3 is the distribution's own, ``python3 -m pip install`` is refused and .ci/run stopped after 4 s.
     - serious
     - .ci/run installs python3-venv from the distribution, and ``make deps`` builds a virtual environment under build/venv from requirements.txt. The Makefile runs every script with that interpreter and puts the environment first in PATH, so the benches that signoff starts as python3 use it too. The Makefile also exports PDK_ROOT and FLOW_HOME with the machine's paths as defaults, because ``make main`` in an empty environment after .ci/run stopped in the layout pictures without PDK_ROOT (clean clone, 2026-12-26, 00:11 UTC).
     - .ci/run on a clean clone with an empty HOME and the system PATH: green in 1112 s (2026-12-26, 02:26 UTC), the run named in the README.
   * - R2
     - No configuration that holds the drawn diamond can give SIGNOFF PASS, because the sign-off command's own schematic reader knows no isolbox.
     - serious
     - Nothing in the design changes. The item stands in the open items with a 'tool:' reason, and ``make lvs-wells`` runs the kit's KLayout deck on the diamond in its place. The drawn macro holds the diamond, so the LVS of alap_ana in signoff/alap_macro.toml stands open the same way, under a 'tool:' row of its own. alap_macro is listed only in signoff/alap.toml, of kind models, where the command extracts it but runs no LVS. ``make lvs-wells`` runs the kit's deck on both macro cells, with every well ring's overlap with its buried layer and its nets checked as for the diamond.
     - ``make lvs-wells`` in CI, which logs a match for alap_diamond, alap_macro and alap_ana; the open items.
   * - R3
     - The gain at tt was 0.15 dB down at 20 MHz and 0.75 dB at 100 MHz, so it stayed within 0.1 dB only to 15.6 MHz, and 0.1% settling took 21.7 ns rising.
     - serious
     - The cause was the follower's own crossing, set by the Miller capacitor on GN alone: the capacitance moved there from GP for supply rejection slowed it. XCCN is 2.45 pF and XCCP is gone, the class-AB link is twice as wide, the output stage rests at about 250 uA, and Cz is 1.0 pF with Rz at 725 ohm. The model's follower term became second order to follow the flatter follower (failure notes, Flatness lost to the follower's crossing, and Model bandwidth with a flat follower).
     - project rows flat_bandwidth (0.1 dB bandwidth at least 50 MHz at tt, from the ac bench, which prints at every corner where the gain first falls 0.1 dB below its low-frequency value, and ignores a rise before that) and fine_settling (0.1% settling of the slower edge at most 19 ns at tt); 65.4 MHz and 12.4 ns with the drawn macro extracted in the run named in the README.
   * - R4
     - Supply rejection was 32.3 dB at 10 MHz and 13.9 dB at 100 MHz at tt, set by the ripple current of the Miller capacitor from GP to X.
     - serious
     - XCCP is removed (the trade against the current-feedback margin is in the corner crossings document), and VRP is held to VDD by 0.5 pF, because above a few MHz its load to VSS made it carry half the ripple.
     - project rows supply_rejection_10mhz (at least 40 dB) and supply_rejection_100mhz (at least 20 dB) at tt, printed by the psrr bench at every corner; 45.2 and 21.6 dB at tt with the drawn macro extracted in the run named in the README; the curve from 100 kHz to 1 GHz in the datasheet.
   * - R5
     - The model's records dated from before the saturation and supply repairs.
     - minor
     - The records were rerun on the present circuit with the slew-limited step and the second-order follower.
     - ``make model-noise``, ``make model-window`` and ``make model-linearity`` (2026-12-25, from 23:26 UTC), each naming its run in the model's reference page.

