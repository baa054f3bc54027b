# ALAP closed-loop model

The model in model/alap_model.py computes the closed-loop response of the current-feedback amplifier from lumped parameters, and the model bench (benches/model.py) reads those parameters from block benches of the circuit at each corner. The bench runs the blocks at the circuit's operating point with the input at 1.15 V, each loaded by its next stage, and compares the model's bandwidth with the closed-loop AC of the full circuit on the extracted core.

## Equations

The conveyor is described as the current-feedback loop sees it. With X's admittance to the feedback network Yxx (OUT held) and the transfer admittance from OUT into X Yxo, the response from the probe source is

    Vout/Vin = Hin · α · T · Yxx / (1 + Yxx · Zx + T · Yxo),    T = β · Zt · γ

which is the classic α·A·T/(T + Rf + A·Zx), A = 1 + Rf/Rg, when Rf and Rg are plain resistors. The lumped forms are:

| Term | Form | Parameters |
|---|---|---|
| Hin, probe source and selector into Y | 1/(1 + s/ωin) | input_pole_mhz |
| α, follower gain | α0 · exp(−s·τα)/(1 + s/ωα) | alpha, alpha_pole_mhz, alpha_delay_ps |
| Zx, X impedance | rx + s·Lx | rx_ohm, lx_nh |
| β, current followers | β0 | beta |
| Zt, Z node | 1/(1/Rt + s·Ct + s·Cz/(1 + s·Rz·Cz)) | rt_mohm, ct_pf, cz_pf, rz_ohm |
| γ, diamond into its load | γ0/(1 + s/ωγ) | gamma, gamma_pole_mhz |
| Yxo, Rf with the lag of its substrate capacitance | 1/(Rf · (1 + s·τf)) | rf_ohm, rf_lag_ps |
| Yxx, network at X | 1/Rf + 1/Rg + s·Cx | rg_ohm, cx_pf |

The gain error is the model's DC gain against 2.000. The bandwidth is the first frequency where the response falls 3 dB below its value at 100 kHz, as in the ac bench.

## Block benches

The circuit is simulated with Rf's OUT end parted from OUT by a large inductor and held for AC by a large capacitor, so that X is loaded by the feedback network as in the closed loop. A copy of the feedback network held at OUT's voltage loads OUT for AC. Three AC sweeps of this circuit drive the probe source, the held end of Rf and a current into Z. The feedback network is also simulated alone, driven at OUT and at X with the other ends held.

| Parameter | Read from | Frequency |
|---|---|---|
| Rt | Z's conductance under the Z current | 1 kHz |
| Ct + Cz | Z's susceptance | 1 MHz |
| Cz, Rz, Ct | the real part and the loss of susceptance of Z's admittance | 150 MHz |
| γ0, ωγ | OUT over Z under the Z current | 100 kHz, phase at 150 MHz |
| Rf, τf, Rg, Cx | the feedback network alone | 100 kHz, phase and susceptance at 150 MHz |
| β0 | Z current per volt at Rf's held end, over Yxo | 100 kHz |
| rx, Lx | the X impedance that turns β0·Yxo into that Z current | 100 kHz, reactance at 150 MHz |
| α0, ωα, τα | Z current per volt at Y, against the feedback path with the lumped Zx | 100 kHz, magnitude and phase at 150 MHz |
| ωin | Y per volt at the probe source | phase at 150 MHz |

Poles, Lx and the Z branch are read at 150 MHz, inside the band where the closed loop rolls off. The follower's own loop has a resonance near 50 MHz when X is left open, so α and Zx measured with X open do not follow low-order forms. Read with X loaded, they do, but Lx as the loop sees it (about 600 nH at tt) holds the effect of the copies and of the follower's Miller capacitors as well. The substrate capacitance of the rsil feedback resistors must be in the model. A trial closure of the same block responses with plain resistors gave 163 MHz at tt against the circuit's 178.7 MHz.

## Noise

The noise figures come from .noise at 10 MHz with X open for AC. The follower's input noise voltage is the noise at X from every source except the input and feedback networks, referred to Y. Z's noise current is the same sources at Z divided by |Zt|. It holds the X-side output devices, whose noise reaches Z through the copies, so the model has no separate current noise at X besides the resistors. The selector's noise comes from its own devices, the 100 Ω source and Rf and Rg add 4kTR at the corner's temperature, and the output noise is referred to the probe source.

## Results

The table lists the figures that `signoff sim signoff/alap.toml model --corner NAME` printed for each of the five corners, one corner a run, with the conveyor core extracted and the other blocks as schematics.

| Corner | Model bandwidth | Circuit bandwidth | Bandwidth error | Model gain error | Model input noise at 10 MHz |
|---|---|---|---|---|---|
| tt | 173.6 MHz | 178.7 MHz | 2.90% | 0.099% | 10.1 nV/rtHz |
| ss_cold | 170.4 MHz | 174.4 MHz | 2.32% | 0.099% | 9.46 nV/rtHz |
| ss_hot | 134.1 MHz | 137.5 MHz | 2.47% | 0.066% | 13.6 nV/rtHz |
| ss_cold_lowr | 179.7 MHz | 177.5 MHz | 1.19% | 0.130% | 8.63 nV/rtHz |
| ff_hot | 155.1 MHz | 151.0 MHz | 2.68% | 0.088% | 12.1 nV/rtHz |

At ff_hot the Z fit leaves Ct at −0.006 pF, so Cz takes the whole node capacitance there. The bench prints every parameter beside these figures.

The make targets for the noise spectrum, the linearity over the input range and the probe-window table are not built yet.
