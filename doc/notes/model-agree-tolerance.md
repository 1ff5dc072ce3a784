# Model agreement: the transistor half at a tight tolerance

The model_agree bench compares the thresholds of the real-number model with basq_dac and the extracted pair within 0.1 LSB (0.195 mV). Its transistor half is built from the refgen_mc deck, which runs at ngspice's default reltol and starts every node at 0 V (`uic`). At the default reltol the held nodes drift during a frame by an amount close to that tolerance (see the note on held nodes at the default tolerance), so the deck that model_agree writes sets `.option reltol=1e-5`, as the block simulations do. The refgen_mc deck itself is left as it is.

At reltol=1e-5 the start from 0 V failed at once: the supply steps to VDD at t = 0, and ngspice stopped with "Timestep too small" at 2 ps on the sampler's bootstrap node (xana.xsamp.tr) at typical. Neither `method=gear` nor `rshunt=1e12` helped. We now drop `uic` from the transient line of the generated deck, so the run starts from the operating point with the controller in reset. Every node of the reference generator is written from the buses in the sample phase of the first frame, so its starting level does not reach a threshold.

| corner | transistor half alone | whole model_agree bench | of which the transistor half |
|---|---|---|---|
| typical | 805 s | 1128 s | 941 s |
| slow_cold | 880 s | not run | |
| fast_hot | not run alone | 1042 s | 861 s |

The block simulations take about 3 minutes of the whole bench and the model run under a second. The typical transistor half at the default reltol, started from 0 V, took 388 s, so the tight tolerance costs a factor of about 2.1.

The thresholds of the two typical runs differ by up to 0.017 LSB (frame 5, cycle 4, th2).

Runs: `signoff sim build/agree2/dev.toml agree_transistors --corner CORNER` (the transistor half alone, `tools/model_agree.py --transistors`) in build/agree2/tran_typical and tran_slow_cold, `signoff sim signoff/basq.toml model_agree --corner CORNER` at typical and fast_hot in build/agree2/final_CORNER, and the earlier default-reltol run in build/agree/tran_typical. The start-up trials are scratch decks in build/agree2/try.
