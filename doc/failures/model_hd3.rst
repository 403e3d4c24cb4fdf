.. ---------------------------------------------------------------------------
.. model_hd3.rst    model's third harmonic below the transistors'
.. ---------------------------------------------------------------------------

Model third harmonic 3 to 29 dB below the transistors'
=======================================================

The model bench (``signoff sim signoff/gyrologfilter.toml model`` at each
corner, extracted core) gives a model third harmonic at 5 MHz full scale of
-59.4 dBc at tt, -77.4 at ss_cold and -55.4 at ff_hot, against the whole
filter's -49.5, -48.0 and -52.3 dBc. At 1.5 times full scale the model gives
-36.1 dBc THD (``make model-sweeps``) against -31.9 dBc from one transistor
tone at tt.

Cause. a3 is fitted to the part of the V-to-I and splitter third harmonic
that is in phase with a cubic term (the split tone of the model bench). At
ss_cold most of the splitter's -62.7 dBc third harmonic lies in quadrature,
so a3 is small there. The integrators' own distortion, which the
architecture puts near -47 dBc from the base current of the capacitor nodes,
is not in the model at all. Above full scale the V-to-I clips (failure note
on the V-to-I pair above full scale) before the model's knee at 240 uA bends.

Fix. Not made yet. The model row holds the cutoff only and is met at every
corner; the miss stands in signoff/pending under model_hd3, and the model's
THD figures in the datasheet say that they come from the model.
