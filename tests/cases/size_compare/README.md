# Cases of `onepair size --compare`

`opamp_sg13g2/` holds the figures of one real run of

    onepair size --kit ihp-sg13g2 --compare cells/opamp_base_sg13g2.toml -j 2

at commit 50fa082 with this branch's bench changes uncommitted: `runs.json` as the command wrote
it, and of the folders of both `signoff sim` runs only each bench's `command.log` and each run's
`spec/values.csv`, which is all that `--figures` reads. `opamp_sg13g2.toml` is a byte-for-byte
copy of the sizes file of that run, so that the record's SHA-256 still matches it when the base
point in `cells/` moves on. tests/test_size_compare.py reads the folder with `--figures` and
changes copies of it.
