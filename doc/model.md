# ALAP closed-loop model

The model in model/alap_model.py computes the closed-loop response of the current-feedback amplifier from lumped parameters, and the model bench (benches/model.py) reads those parameters from block benches of the circuit at each corner. The bench runs the blocks at the circuit's operating point with the input at 1.15 V, each loaded by its next stage, and compares the model's bandwidth with the closed-loop AC of the full circuit on the extracted core. It also prints the model's settling of the step bench's step, with the follower's slew limit read from the circuit at the same corner.

## Equations

The conveyor is described as the current-feedback loop sees it. With X's admittance to the feedback network Yxx (OUT held) and the transfer admittance from OUT into X Yxo, the response from the probe source is

    Vout/Vin = Hin · α · T · Yxx / (1 + Yxx · Zx + T · Yxo),    T = β · Zt · γ

which is the classic α·A·T/(T + Rf + A·Zx), A = 1 + Rf/Rg, when Rf and Rg are plain resistors. The lumped forms are below.

The follower's own loop has two poles, the Miller integrator on GN and the lag of GP and the mirror path. Closed, a loop A = ωα/s/(1 + s/ωl) gives α0/(1 + s/ωα + s²/(ωα·ωl)), which dips below α0 or peaks above it in the band depending on its damping. The fit needs a zero beside these poles at every corner, lowest at ss_hot. The same loop makes X's output impedance an inductance whose current lags, rx + s·Lx·(1 + s·τx), so its real part falls below rx in the band. The diamond loses less than 0.25 dB up to 300 MHz but lags steadily in phase, so it takes a pole and a delay. A pole or zero printed as 10^9 MHz stands for none, and a negative zero lies in the right half-plane.

| Term | Form | Parameters |
|---|---|---|
| Hin, probe source and selector into Y | 1/(1 + s/ωin) | input_pole_mhz |
| α, follower gain | α0 · (1 + s/ωαz)/(1 + s/ωα + s²/(ωα·ωl)) | alpha, alpha_pole_mhz, alpha_lag_mhz, alpha_zero_mhz |
| Zx, X impedance | rx + s·Lx·(1 + s·τx) | rx_ohm, lx_nh, lx_lag_ps |
| β, current followers | β0 | beta |
| Zt, Z node | 1/(1/Rt + s·Ct + s·Cz/(1 + s·Rz·Cz)) | rt_mohm, ct_pf, cz_pf, rz_ohm |
| γ, diamond into its load | γ0 · exp(−s·τγ)/(1 + s/ωγ) | gamma, gamma_pole_mhz, gamma_delay_ps |
| Yxo, Rf with the lag of its substrate capacitance | 1/(Rf · (1 + s·τf)) | rf_ohm, rf_lag_ps |
| Yxx, network at X | 1/Rf + 1/Rg + s·Cx | rg_ohm, cx_pf |

The gain error is the model's DC gain against 2.000. The bandwidth is the first frequency where the response falls 3 dB below its value at 100 kHz, as in the ac bench.

### Slew limit

A large step at Y steers the follower's input pair wholly to one side. X then moves only as fast as the first stage can charge the Miller capacitance C_M between X and the gate nodes, whose far ends stay nearly still. Today that is XCCN alone, on GN, and GN and GP move together through the class-AB link. Rising, the XFB half carries the whole tail, so the Y half's fold sink pulls its whole current from GN through its cascode, and whatever the XFB half's sink has left over the tail reaches GP through the mirror against it. Falling is the mirror image:

    I_rise = I_SY − k · max(I_SF − I_T, 0)
    I_fall = k · I_SF − max(I_SY − I_T, 0)
    SR = I / C_M

X therefore follows a large step at Y as a ramp at SR, and the model takes the step at the probe source as a ramp of that rate, lasting T = ΔV/SR, into its linear response. With s(t) the model's step response, the pad is

    Vout(t) = SR · ∫ s(u) du  over  t − T < u < t

For a single pole of time constant τ this settles to a band ε of the step in T + τ · ln(SR · τ · (1 − exp(−T/τ))/(ε · ΔV)), and a fast slew rate gives back the linear settling. The ramp passes through the whole model, follower included, so the follower's own lag, a fraction of a nanosecond, is counted on top of the ramp. The step response is the inverse Fourier transform of the model's response up to 20 GHz over 800 ns, and the integral takes it as linear between its samples. The model is linear about 1.15 V, so a falling step is a rising one at the falling rate. The step is the step bench's, 1.0 to 1.3 V at the probe source, and its settling runs from the step until the pad stays within 1% (or 0.1%) of the output step, on the slower edge.

| Parameter | Read from the circuit at the corner | Printed as |
|---|---|---|
| I_T, the input pair's tail | the operating-point currents of the devices whose gates are on XFB and Y, summed | tail_ua |
| I_SY, I_SF, the fold sinks of the Y and XFB halves | the devices that join each half's drain to VSS | sink_y_ua, sink_feedback_ua |
| k, the mirror's gain | the Y half's fold current over the XFB half's, each its sink's current less its half's, since GN and GP carry no other current at rest | mirror |
| C_M | the MIM capacitors from X to a gate, each copied with its size from the netlist and measured alone at 1 MHz, so its perimeter counts as well as its area | miller_pf |

The devices are found by their connections in alap_core, so the drawn core's extracted netlist serves as well as the schematic. The bench prints the slew currents and rates (slew_rise_ua, slew_fall_ua, slew_rise_v_us, slew_fall_v_us), the 1% settling of each edge (model_settle_rise_ns, model_settle_fall_ns), the slower of the two (model_settle_ns) and the slower 0.1% settling (model_settle_fine_ns).

The model leaves out the charge that GN and GP take before X starts to move, the Miller current that the output devices carry and their copies repeat into Z while X slews, and the slow return of GN and GP to rest afterwards. The step bench on the circuit includes them.

## Block benches

The circuit is simulated with Rf's OUT end parted from OUT by a large inductor and held for AC by a large capacitor, so that X is loaded by the feedback network as in the closed loop. A copy of the feedback network's schematic, held at OUT's voltage, loads OUT for AC. Three AC sweeps of this circuit drive the probe source, the held end of Rf and a current into Z. The feedback network is also simulated on its own, driven at OUT and at X with the other ends held: it is the drawn macro's own network, reached at the open pins FBOUT, FBX and VREF with every other pin of the macro grounded, so the wiring of its chains and of the VREF route comes with it.

| Parameter | Read from | Frequency |
|---|---|---|
| Rt | Z's conductance under the Z current | 1 kHz |
| Ct + Cz | Z's susceptance | 1 MHz |
| Cz, Rz, Ct | the real part and the loss of susceptance of Z's admittance | 150 MHz |
| γ0, ωγ, τγ | OUT over Z under the Z current | 100 kHz, magnitude and phase at 150 MHz |
| Rf, τf, Rg, Cx | the feedback network alone | 100 kHz, phase and susceptance at 150 MHz |
| β0 | Z current per volt at Rf's held end, over Yxo | 100 kHz |
| rx, Lx, τx | the X impedance that turns β0·Yxo into that Z current | 100 kHz, reactance and resistance at 200 MHz |
| α0, ωα, ωl, ωαz | Z current per volt at Y, against the feedback path with the lumped Zx | 100 kHz, fitted at 150 and 250 MHz |
| ωin | Y per volt at the probe source | phase at 150 MHz |

Poles and the Z branch are read at 150 MHz, inside the band where the closed loop rolls off, Zx in its middle at 200 MHz and the follower across it. The follower's own loop has a resonance when X is left open (near 50 MHz on the circuit before the flatness repair, not measured again since), so α and Zx measured with X open do not follow low-order forms. Read with X loaded, they do, but Lx as the loop sees it (about 560 nH at tt) holds the effect of the copies and of the follower's Miller capacitor as well.

The follower's form is fitted in least squares to α/α0 at its two frequencies as α/α0 · (1 + a·s + b·s²) = 1 + c·s, which is linear in a, b and c. A response of first order makes that system degenerate, so the crossing and the lag are fitted alone first and the zero is added only where they miss by more than 1%. The bench stops with an error when the fit puts a pole in the right half-plane or misses the response by more than 10% at either frequency. The substrate capacitance of the rsil feedback resistors must be in the model. A trial closure of the block responses with plain resistors, on the first drawn core, gave 163 MHz at tt against the circuit's 178.7 MHz.

## Noise

The noise figures come from .noise at 10 MHz with X open for AC. The follower's input noise voltage is the noise at X from every source except the input and feedback networks, referred to Y. Z's noise current is the same sources at Z divided by |Zt|. It holds the X-side output devices, whose noise reaches Z through the copies, so the model has no separate current noise at X besides the resistors. The selector's noise comes from its own devices, the 100 Ω source and Rf and Rg add 4kTR at the corner's temperature, and the output noise is referred to the probe source. An extracted macro numbers its devices, so the groups are found by model and nets, which the extraction keeps: every rsil resistor belongs to the feedback network, and every device whose channel or resistor body reaches PROBE or Y, or that sits on the selector's own nets, to the selector.

## Results

The table lists the model bench's figures at the five corners from the sign-off run named in the README (`.ci/run` on a clean clone of commit 6b923ce, 2026-12-26, 02:26 to 02:45 UTC), with the drawn macro extracted. The step bench runs at tt alone there, so its settling at every corner comes from `signoff sim signoff/alap.toml step` at all five on the same circuit (02:05 to 02:11 UTC). The settling times are the 1% settling of the step bench's 0.3 V step on the slower edge, through the model with its slew limit and on the circuit.

| Corner | Model bandwidth | Circuit bandwidth | Bandwidth error | Model gain error | Model input noise at 10 MHz | Model settling | Step bench settling |
|---|---|---|---|---|---|---|---|
| tt | 218.3 MHz | 224.8 MHz | 2.89% | 0.100% | 10.3 nV/rtHz | 7.35 ns | 8.16 ns |
| ss_cold | 225.3 MHz | 234.1 MHz | 3.76% | 0.099% | 9.62 nV/rtHz | 5.05 ns | 8.23 ns |
| ss_hot | 149.1 MHz | 160.9 MHz | 7.32% | 0.070% | 14.0 nV/rtHz | 5.81 ns | 8.68 ns |
| ss_cold_lowr | 236.0 MHz | 244.0 MHz | 3.27% | 0.130% | 8.85 nV/rtHz | 9.25 ns | 10.76 ns |
| ff_hot | 189.6 MHz | 194.2 MHz | 2.39% | 0.092% | 12.4 nV/rtHz | 11.21 ns | 9.92 ns |

At tt the follower reads as a crossing at 284 MHz with its lag at 447 MHz and a zero at 720 MHz, Lx as 571 nH with a lag of 78 ps, and the diamond as a pole at 1.65 GHz with a delay of 109 ps. The model's settling stays below the circuit's at every corner but ff_hot, most at ss_cold (5.1 against 8.2 ns), because it leaves out the gate nodes' part in slewing. The records below were made on the same circuit and model, each in the run that its section names.

With the blocks drawn alone the model's error was 2.0 to 2.8% at every corner (2026-12-25, 23:18 UTC). On the macro it is 7.3% at ss_hot and 3.8% at ss_cold, the model lower in both, and at ss_hot it reads Lx as 961 nH against 571 nH at tt. Reading the feedback network from its schematic instead of the macro's drawn network gives 6.6% at ss_hot (`signoff sim signoff/alap.toml model --corner ss_hot` on a scratch copy, 02:52 UTC), so most of the rise lies in the other block readings. Which one was not traced; the error stays within the specification's 10%.

The bench prints every parameter beside these figures.

## Records outside CI

Three records run longer than CI allows and are made by make targets. Each runs a command bench of model/records.py at its corners through `signoff sim` in the configuration sweeps/model.toml, with the conveyor core extracted, and writes its section below, which the target rewrites between its markers. A run that fails is listed under its table with the reason, and the target then exits with an error.

### Noise spectrum

`make model-noise` runs at tt. The block noise comes from ngspice .noise sweeps of the conveyor with X open for AC, at X and at Z, from 100 kHz to 1 GHz with 10 points a decade. At each point the follower's noise voltage, the selector's noise and Z's noise current are read as for the 10 MHz figure above, and at that point the sweep gives the same densities as the single-frequency analysis of the model bench. The model then adds the block terms, the 100 Ω source and Rf and Rg through its closed-loop transfer functions on 40 points a decade, with the block figures interpolated in log-log between the sweep's points. The input-referred noise is the output noise divided by the model's gain, and the integrated output noise runs from 100 kHz to 1 GHz. A .noise sweep of the full circuit is listed beside the model as a check.

Up to 20 MHz the model follows the circuit's .noise within 5%. Above it the model reads high, up to about 2.3 times the circuit's density near 200 MHz at tt, because Z's noise current read with X open rises near the resonance of the follower's own loop with X open that is described under Block benches, while the closed circuit shows no such rise. The model's integrated output noise is therefore a pessimistic figure, and the circuit's integrated noise is listed beside it here and in the probe-window table.

![Output noise at tt, each source of the model, its total and the circuit's .noise](model_noise.png)

<!-- model-noise begin -->
Generated by `make model-noise` at tt, from the run started 2026-12-26 02:05 UTC.

Output noise of each source in nV/rtHz, with its share of the output noise power in parentheses.

| Frequency | source | selector | follower | z_current | rf | rg | Model total | Model input-referred | Circuit total | Circuit input-referred |
|---|---|---|---|---|---|---|---|---|---|---|
| 100 kHz | 2.57 (0%) | 2.22 (0%) | 36.3 (65%) | 25.6 (32%) | 4.07 (1%) | 4.07 (1%) | 44.9 | 22.5 | 44.8 | 22.4 |
| 1 MHz | 2.57 (1%) | 2.22 (1%) | 18.6 (64%) | 12.1 (27%) | 4.07 (3%) | 4.07 (3%) | 23.1 | 11.6 | 23.1 | 11.6 |
| 10 MHz | 2.57 (2%) | 2.22 (1%) | 16.6 (64%) | 10.3 (25%) | 4.07 (4%) | 4.07 (4%) | 20.6 | 10.3 | 20.3 | 10.1 |
| 100 MHz | 2.61 (0%) | 2.25 (0%) | 24.6 (41%) | 28.6 (56%) | 4.03 (1%) | 4.03 (1%) | 38.3 | 18.9 | 20.3 | 10.5 |
| 1 GHz | 0.0303 (0%) | 0.0263 (0%) | 0.287 (1%) | 3.65 (99%) | 0.194 (0%) | 0.194 (0%) | 3.67 | 156 | 3 | 62.8 |

The model's output density is 2.26 times the circuit's at 158 MHz at most and 0.856 times at 631 MHz at least. It lies within 5% of the circuit's at every point below 20 MHz.

| Figure | Model | Circuit |
|---|---|---|
| Output noise, 100 kHz to 1 GHz (uV rms) | 624.8 | 368 |
| Output noise at 10 MHz (nV/rtHz) | 20.64 | 20.27 |
| Input noise at 10 MHz (nV/rtHz) | 10.32 | 10.15 |

Every run of this record completed.
<!-- model-noise end -->

### Linearity

`make model-linearity` runs at tt. The block benches run at five inputs (1.0, 1.075, 1.15, 1.225 and 1.3 V), and the model's DC gain at each is the small-signal gain there. The transfer is the integral of that gain, taken as linear between the levels, and its largest deviation from the straight line through its ends is given in mV at the pad and as a share of the output span. The dc bench runs in the same target, and its deviation at 1.15 V from the line through its outputs at 1.0 and 1.3 V, with its gain error, stands beside the model's. Five levels resolve a smooth curvature of the transfer only, so a kink between two levels is not seen. The dc bench prints its outputs to 1 µV, which limits its deviation at 1.15 V to that resolution.

<!-- model-linearity begin -->
Generated by `make model-linearity` at tt, from the run started 2026-12-26 02:09 UTC.

| Input (V) | Model gain | Model gain error against 2.000 (%) |
|---|---|---|
| 1.000 | 1.998003 | 0.0998 |
| 1.075 | 1.998004 | 0.0998 |
| 1.150 | 1.998005 | 0.0997 |
| 1.225 | 1.998006 | 0.0997 |
| 1.300 | 1.998005 | 0.0997 |

| Figure | Model | dc bench |
|---|---|---|
| Largest deviation from the line through the ends (mV at the pad) | -9.297e-05 |  |
| Largest deviation, of the output span (%) | 1.551e-05 |  |
| Input where it lies (V) | 1.129 |  |
| Deviation at 1.15 V from the line through 1.0 and 1.3 V (mV) | -9.043e-05 | -0.0015 |
| Gain error, two-point slope against 2.000 (%) | 0.09976 | 0.09983 |

Every run of this record completed.
<!-- model-linearity end -->

### Probe window

`make model-window` runs at the five corners. The model is read from the block benches at 1.15 V, and the transistors' closed-loop bandwidth with the core extracted stands beside the model's. The input noise at 10 MHz and the model's output noise from 100 kHz to 1 GHz come from the model with the block .noise sweep of the noise record, and the circuit's output noise over the same band from a .noise sweep of the full circuit. The settling times are those of the step bench's 0.3 V step through the model with the follower's slew limit, on the slower edge, as under Slew limit. The step has no edge of its own, and the model leaves out the gate nodes' part in slewing, so the step bench on the circuit should be used where settling matters. The last row gives the worst corner of each figure, the lowest bandwidth and the highest of the others.

<!-- model-window begin -->
Generated by `make model-window` at tt, ss_cold, ss_hot, ss_cold_lowr, ff_hot, from the run started 2026-12-26 02:14 UTC.

| Corner | Run | Model bandwidth (MHz) | Circuit bandwidth (MHz) | Bandwidth error (%) | Input noise at 10 MHz (nV/rtHz) | Model output noise, 100 kHz to 1 GHz (uV rms) | Circuit output noise, 100 kHz to 1 GHz (uV rms) | 1% settling (ns) | 0.1% settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | done | 218.3 | 224.8 | 2.889 | 10.32 | 624.8 | 368 | 7.355 | 10.39 |
| ss_cold | done | 225.3 | 234.1 | 3.755 | 9.62 | 567.6 | 344 | 5.05 | 8.851 |
| ss_hot | done | 149.1 | 160.9 | 7.318 | 13.95 | 705 | 399.4 | 5.812 | 11.17 |
| ss_cold_lowr | done | 236 | 243.9 | 3.27 | 8.853 | 600.9 | 350.8 | 9.247 | 12.9 |
| ff_hot | done | 189.6 | 194.2 | 2.393 | 12.4 | 770.2 | 420.9 | 11.21 | 15.8 |
| worst | | 149.1 (ss_hot) | 160.9 (ss_hot) | 7.318 (ss_hot) | 13.95 (ss_hot) | 770.2 (ff_hot) | 420.9 (ff_hot) | 11.21 (ff_hot) | 15.8 (ff_hot) |

Every run of this record completed.
<!-- model-window end -->
