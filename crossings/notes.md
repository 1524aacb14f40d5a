The blocks in this run are those of the commit above: the first cut's drivers (no CKW window
clock), logic (SKIP straight to HOLD), divider (k = 6/25) and comparator, and the schematic core
with estimated wire loads. The blocks changed in parallel work (a new divider ratio, CKW in the
drivers and the logic, the drawn core) were not in this run; the crossings are to be run again on
the merged blocks. The targets a figure is read against are in crossings/targets.toml, each with
its reason; `blk_ctrl` still checks the first cut's HOLD timing (SKIP straight to HOLD).
