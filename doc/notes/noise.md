# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the output noise of the filter is an estimate. The bench `benches/noise.sp` runs `.noise` on one op-amp with its bias generator, enabled, at a feedback factor of 0.35 and 1 pF of total load, from 1 kHz to 10 GHz. `python3 -m balfilt.noise` then folds that noise and kT/C through a charge model of the four integrators to the VOUT samples at the end of P2, and integrates the discrete-time spectrum from 0 to 2 MHz.

The charge model writes one charge balance a period at each virtual ground (X11, X12, X21, X22), one term for each branch of the biquad table. Its transfer from the hold node to VOUT equals the ideal H(z). Every source is a white sequence, one sample a period, injected where the circuit delivers it.

| Source | Node | Variance a period |
|---|---|---|
| G and C, both sections | X1 of the section | 2kT·C of charge, one kT·C for each opening |
| A, both sections | X2 of the section | 2kT·A of charge |
| hold capacitor, 3 pF | hold node | kT/Ch of voltage |
| op-amp, each of four | its virtual ground | 2·v²·Cf², v² being the bench's integrated output noise |

The op-amp term treats the sampled output noise as if it were held in the feedback capacitor, once for each phase in which the op-amp settles a transfer. That is pessimistic. A side calculation with the same transfers, counting only the charge that each opening switch takes away plus the direct noise of op-amp 22 on VOUT, gives about 460 µV at tt in place of 765 µV. It is not part of the product code. The kT/C terms use the effective G and I of the table, and the hold term uses 3 pF without the node's parasitics.

## Running it

The configuration runs the deck and then this post command in the run folder:

```
python3 -m balfilt.noise $SIGNOFF_DIR/noise_spectra.txt
```

The temperature comes from `$SIGNOFF_TEMP`, or from `--temp` (in C) when you run it by hand. `--band` and `--hold-cap` change the band edge and the hold capacitance. The deck prints `noise_gain`, `beta`, `out_offset_mv` and `opamp_sampled_uvrms` (onoise_total of ngspice). The post script prints one line saying that the figure is an estimate, then `ktc_uvrms`, `opamp_uvrms` and `out_uvrms` (their root-sum-square).

The post script fails, and prints no figure, when the file is missing or garbled, when `onoise_spectrum` is absent, or when any noise density in the file is negative or not finite. A switch model can give a negative thermal noise, which would make the total read low.

## Results

Schematic, run by `signoff sim signoff/balfilt.toml noise --corner C` and the post command above. The stretch row is 300 µV.

| Corner | beta | opamp_sampled_uvrms | ktc_uvrms | opamp_uvrms | out_uvrms |
|---|---|---|---|---|---|
| tt | 0.349 | 267.7 | 183.1 | 764.5 | 786.2 |
| ss | 0.350 | 237.6 | 168.2 | 678.7 | 699.2 |
| ff | 0.349 | 306.3 | 200.1 | 874.9 | 897.5 |

The stretch row is not met. The op-amp's closed-loop noise of 268 µV at tt is about twice the budget's assumption. The six devices that dominate it contribute about equally: the input pair (28%), the PMOS top sources (31%) and the NMOS mirror sinks (32%). That is a noise factor near 3.6 against the budget's 2. At a feedback factor of 0.30 the op-amp gives 282 µV and out_uvrms is 826 µV at tt. The VCM divider's two rppd resistors add about 29 µV each to the op-amp figure, because VCM drives the input of the op-amp.

## Checks made on the bench

- An rppd resistor alone gives exactly 4kTR in `.noise` (76.3 kΩ, 35.6 nV/√Hz at 27 C), so the poly resistors make noise.
- No spectral density in the noise1 plot is negative at tt, ss or ff. The op-amp's gating switches are fully on and gave positive noise.
- The deck's onoise_total and the post script's own integral of onoise_spectrum agree to 0.01%.

## Failures met

- The per-device totals of ngspice's noise2 plot do not add up to onoise_total (one cascode device showed 4 mV against a total of 263 µV). The post script therefore ignores them, checks each density of the noise1 plot, and integrates `onoise_spectrum` itself.
- Trapezoids on a log frequency scale read a flat density 0.1% high. The integral now takes a power law between points, as ngspice does.
- ngspice writes some flicker entries twice under one name, and the first reader kept them in a dictionary, so a negative value in one copy could have been lost. The reader keeps every vector.
- The first bench gave a feedback factor of 0.362, because the op-amp's input capacitance is about 0.06 pF rather than 0.16 pF. The grounded capacitor was raised to 1.80 pF, which gives 0.349.
