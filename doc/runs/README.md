# Values of the whole runs

Each file is the `spec/values.csv` that signoff writes, one row a figure of a run: the row,
the corner with its trim code or mismatch sample, the value, its unit and signoff's label of
the netlist. signoff labels the whole circuit's rows "schematic"; in every run here the core
is its extracted layout and the other blocks are schematics.

- values-1a7d975.csv: commit 1a7d975, before the cut, joined from `signoff sim
  signoff/rigtap.toml span settle`, `signoff sim signoff/rigtap.toml linearity trim_step
  model noise outbuf_loop refbuf_loop startup power function headroom` and `signoff sim
  signoff/rigtap_core.toml core_step`, each at its rows' corners, trims and samples.
- values-f43353a.csv: `bash .ci/run` on a clean clone at commit f43353a, joined from its
  `signoff run signoff/rigtap.toml` and `signoff run signoff/rigtap_core.toml`. The same
  at commit 509046e gave the same file, byte for byte.

- values-a2f0ff1.csv: `bash .ci/run` on a clean clone at commit a2f0ff1, the reference
  amplifier's second cut, joined the same way.
- values-eb0a202.csv: `bash .ci/run` on a clean clone at commit eb0a202, the benches reworked
  for two modes on the same circuit, joined the same way. Apart from the glitch rows, which
  are new, it holds the rows of values-a2f0ff1.csv line for line
  (`diff <(grep -v '^glitch_' values-eb0a202.csv) values-a2f0ff1.csv` prints nothing).

The design notes ("CI's CPU") give the largest move of each row between the first two, and
"The second cut as signed" compares the last with them.
