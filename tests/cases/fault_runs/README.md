# Fault run cases

These reports are what signoff wrote, copied for tests/test_fault_runs.py. Only the report files are
kept: the top report and, for each fault that reruns a check of signoff, the report of its own run.

| folder or file | made by | expected |
|---|---|---|
| faults.toml | the `[[fault]]` entries of signoff/nbl_slice.toml when the reports below were made, copied | the faults that the check looks for |
| finished | `signoff run signoff/nbl_slice.toml` of 2026-12-22 14:14 UTC; two faults caught, two not caught under pending rows, every run finished | passes |
| timed_out | `signoff run` of a copy of signoff/nbl_slice.toml whose only fault was detector_pair_min_width planted with timed_out/sleep.patch, run with `--only faults` on 2026-12-22 from 14:42 UTC; every mc_write sample of the fault's run slept 25 minutes, so the run passed signoff's 60 minute time-out; timed_out/faults.toml is that copy's `[[fault]]` entry | fails, naming detector_pair_min_width |
