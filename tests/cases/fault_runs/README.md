# Fault run cases

These reports are what signoff wrote, copied for tests/test_fault_runs.py. Only the report files are
kept: the top report and, for each fault that reruns a check of signoff, the report of its own run.

| folder or file | made by | expected |
|---|---|---|
| faults.toml | the `[[fault]]` entries of signoff/nbl_slice.toml when the reports below were made, copied | the faults that the check looks for |
| finished | `signoff run signoff/nbl_slice.toml` of 2026-12-22 14:14 UTC; two faults caught, two not caught under pending rows, every run finished | passes |
