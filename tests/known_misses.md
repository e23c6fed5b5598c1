# Known misses

Test cases that fail today. They stay in the suite, run in CI, and do not fail it.

| Test | Figure at tt | Reason |
|---|---|---|
| tests/test_channel.py, test_overload_within_3ma | 3.65 mA with VIN at VDD, 3.06 mA at VSS | The drive clamp is not built yet, so VIN at a rail drives the electrode past 3 mA. |
