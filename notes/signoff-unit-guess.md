# inl_mv rejected as "not printed in mV"

Seen: the first run at tt printed inl_mv = 0.0074 and signoff did not judge the
row: the value is so far under its 0.5 mV limit that it looks like a figure in V.

Cause: signoff flags a figure far below its limit as a likely unit slip. The INL
really is a few uV (a rerun at reltol 1e-6 gave the same value).

Fix: the bench's [[bench]] entry lists as_printed = ["inl_mv"] in the
configuration; the project's configuration needs the same line for this bench.
