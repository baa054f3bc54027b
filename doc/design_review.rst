Design review
=============

The plan of ALAP went through two reviews by reading and hand calculation before any circuit existed. The first gave findings R1 to R8, and the second gave cases S1 to S4. Every case below holds for the plan as written; S3 was also reproduced in simulation, and the others follow from the plan's circuits and sequences as described. The table gives the fix that the first cut of the circuit carries and the bench or run that covers it. Figures name the run that made them.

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
     - dc bench at ss_cold (transfer and gain_error rows); ``make oplist``, which lists every device of alap_ana at ss_cold with Vin at 1.0 and 1.3 V and counts those below saturation (the saturation row, 0 at ss_cold).
   * - R2
     - EN falls after active operation; GP, GN, the booster outputs, Z and the diamond's output gates keep their charge, so about 0.6 mA keeps flowing.
     - serious
     - bias_en also drives switches that pull GP, the PMOS cascode gates and the P output gate to VDD, and GN, the NMOS cascode gates, Z and the N output gate to VSS. Y is held at VSS by the selector.
     - supply bench, power-down current read 1.1 us after bias_en falls from active operation (powerdown_current row).
   * - R3
     - Phase margin budgeted at the largest Rf; at the lowest Rf (bcs, -10 C) the loop crosses near 300 MHz and the inductive X input leaves 30 to 45 deg.
     - serious
     - The margin is set at ss_cold_lowr. The follower is now Miller compensated (see S3), and a 0.8 pF capacitor at Z sets the current-feedback crossing near 125 MHz at tt.
     - stability bench at every corner, with its Tian probes placed inside copies of alap_ana and alap_core (cfa_phase_margin row).
   * - R4
     - Running the controller at transistor level in wake, supply and testmode, with mismatch samples, would exceed CI's time.
     - serious
     - Only the wake bench runs alap with the controller; the other benches drive alap_ana through kit buffers. One wake run at ss_cold took 136 s (`signoff sim signoff/alap.toml wake --corner ss_cold`, 2026-12-25).
     - the wall time printed by .ci/run, 179 s for the whole run on this 8-core machine (2026-12-25).
   * - R5
     - Through the current-feedback loop the follower's load becomes (Rf || Rg)(1 + wc/s), which a leaf-cell bench does not see.
     - minor
     - The follower and booster probes sit inside alap_ana with every other loop closed.
     - stability bench (follower_phase_margin and rgc_phase_margin rows).
   * - R6
     - The test-mode budget left out the foot switch and VREF's source resistance and understated copy mismatch.
     - minor
     - Foot switch of 25 ohm at ss_hot; VREF from 1 ohm in every bench and at most 2 ohm in the datasheet; mismatch terms added by RSS.
     - testmode bench at every corner and in 20 mismatch samples (test_mode and test_mode_mismatch rows).
   * - R7
     - Wake-up margin was 40 ns; a stopped CLK and a short EN low pulse were undefined.
     - minor
     - The clamps release three cycles after the synchroniser; EN low clears the sequence asynchronously; the datasheet states that CLK must run during wake-up.
     - wake bench with EN at the worst clock phase (wake_up row). The controller's own bench is not built yet and is listed as open.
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
     - stability bench at every corner; in the sign-off run named in the README all three margins stay above 45 deg, the smallest being 45.7 deg for the current-feedback loop at ss_cold_lowr.
   * - S4
     - After wake-up a user stops CLK; a later change of TEST then never reaches the selectors.
     - minor
     - The datasheet's pin table and tester procedure state that CLK must run for at least six rising edges after every change of TEST (two synchroniser stages and three selector steps need five).
     - datasheet; the controller's own bench is not built yet and is listed as open.
