# Table build speed

The gm/ID tables put every bias point of one device and one process and temperature pair into a single ngspice run. This study measures what that saves against the plain way of characterising a device, which starts ngspice once for each bias point and pays the model load every time.

## Running the study

From the repository root, with the project's venv built, run:

```
.venv/bin/python studies/table_speed/run.py
```

The script builds the `nfet_01v8` table at `tt27` in a temporary folder, as `msizer tables --force` would, and times it. It then runs 40 bias points drawn with a fixed seed from the same grid, each as its own ngspice run of one device and one `op`, one after the other on one core, and times those. It prints both times, the loop's time over the table's DC points, and their ratio. `--device`, `--pair`, `--points` and `--seed` change the sample. The temporary folder is removed at the end.

Both halves run on one core, so the ratio compares one table deck with the same work done one point at a time. The table's noise points are left out of the loop's estimate.

## Result

The run on 2026-12-25 on this project's 8-core machine printed:

| figure | value |
|---|---|
| table, one deck | 635,310 DC points and 65 noise points in 15.0 s |
| plain loop | 40 points in 113.4 s, 2.83 s a point |
| plain loop over the table's DC points | about 500 h |
| ratio | about 120,000 |
