# Known misses

Test cases that fail today. They stay in the suite, run in CI, and do not fail it.

| Test | Figure at tt | Reason |
|---|---|---|
| tests/test_channel.py, test_overload_within_3ma | see the overload line that `make test` prints | The drive clamp is not built yet, so VIN at a rail drives the electrode past 3 mA. |
