Channel (lld_channel)
=====================

The channel is not built yet. Its topology, ports and budgets are those of the plan. The rules
below come from the second review of the plan and bind the channel and its checks when they are
written. Each stands on signoff/pending until then.

Transfer and bias step
----------------------

The ratio-based rows (INL, noise, supply rejection, settling, crosstalk, DNL) all divide by the
channel's own span or LSB, so they pass a channel that is low in gain, inverted, or biased with
the wrong mirror ratio. Two project rows of signoff/lld_sky130.toml hold the absolute figures on the
extracted channel at every corner:

================== ======================== =========================================================
row                figure                   limit
================== ======================== =========================================================
channel_span       transfer.span_ma         4.75 mA to 5.25 mA, current at +400 mV minus current at
                                            -400 mV, so an inverted channel fails
channel_bias_step  dac.lsb_ua               450 uA to 550 uA per bias code
================== ======================== =========================================================

The transfer bench prints span_ma beside inl_pct, and the dac bench of the channel prints lsb_ua
with the arithmetic of benches/dac_linearity.py.

VCM_REF replica
---------------

A replica made of a tail device and a diode-connected input device, fed by a mirrored current, is
two current sources in series, and its tail voltage is set only by their current error. The replica
input device's gate is therefore driven by a small loop until its source equals a VSS-referenced
level near 0.69 V, and the loop's error enters the headroom budget.

Prediction check
----------------

For the spread of INL and DNL the sample sigma of 20 mismatch samples must lie within 0.55 to 1.50
times the predicted sigma, the 99.7 % chi-square interval of the sample sigma about the true one.
The inverse ratio lets a prediction of half the true sigma pass in about a third of the draws. The
unit test of the bound has a case just past each end and unequal values in both orders.
