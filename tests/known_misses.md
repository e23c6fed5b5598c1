# Known misses

Test cases that fail today. They stay in the suite, run in CI, and do not fail it.

None at present. The overload case (VIN at a rail within 3 mA) left this list when the drive clamp was built; it is now the own row overload at every corner.
