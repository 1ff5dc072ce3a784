# Model records: the make targets ran before the drawn pair existed

**Seen:** in a fresh checkout, `make model-mismatch` failed at every corner: the model bench
stopped with "there is no file build/layout/basq_refpair.mag", since it extracts the drawn pair's
node capacitances, and the sweep found no parameter file. The message also said "failed" when the
bench had only missed a row, since `signoff sim` exits non-zero for a missed row too.

**Cause:** the targets model-linearity, model-spectrum and model-mismatch had no prerequisites;
CI builds the netlists and the layout through `make signoff`, which these targets do not call.

**Fix:** the three targets depend on `netlists` and the layout file, and the message says that a
row missed or a run failed and points to the bench's log. The sweep still refuses a corner whose
parameter file is missing.

Run: `make model-mismatch` in a checkout with no build folder, before and after the change.
