# Measurement test inputs

The inputs of the measurement tool's tests are written by hand, except `strike.txt`, `strike_cut.txt` and `strike_garbled.txt`. These three hold the synthetic strike run of the measurement tests and are written by `meas_tests write-strike tests/cases/meas`, run from the project root after `make meas`. The `meas.strike` test fails when they no longer match that run, so you regenerate them whenever you change it.
