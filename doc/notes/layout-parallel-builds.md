# Two layout runs at once

In the CI run of commit 70bdb48 the build of the fault dt_tap_polarity (`make logic-bench
layout` in a copy of the project) failed, and a fault whose build fails is not caught, so
`signoff run signoff/vistap.toml` ended SIGNOFF FAIL. signoff builds the faults side by side, and
iir_switch_lv's `make layout` ran at the same moment. The kit's PCell library, when it is
imported, writes each PCell module that holds `#ifdef` lines to the temporary folder under a fixed
name (`ntap1_code_pre.py` and so on), loads it and deletes it. One run deleted the file that the
other was about to load, and the second stopped with FileNotFoundError.

## Fix

layout/kit.py gives each run a temporary folder of its own before it imports the library, and
removes it at exit. Four runs of `layout/dfe.py` started at once then all wrote their GDS.
