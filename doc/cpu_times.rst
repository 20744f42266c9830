CPU times
=========

========= ========== =============================================================
bench     CPU at tt  run
========= ========== =============================================================
osc       about 30 s ``signoff sim signoff/busro.toml osc --corner tt --samples 0``
========= ========== =============================================================

The other benches are not yet timed at tt.
