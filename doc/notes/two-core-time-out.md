# A convert run timed out on 2 cores

## What failed
`.ci/run` of commit a4b3b4e under `taskset -c 0,1` ended in SIGNOFF FAIL for
signoff/gilt_radix.toml: the convert run at ss had not finished after its 30 minutes, so
conversion_corners and model_agreement had no value at ss. Every other row passed, and the other
four configurations ended in SIGNOFF PASS. The run took 1:23:10 and 9,062 CPU-s. The same commit on
6 cores passed in 27.5 minutes.

## Cause
`make check` starts the five configurations together, each with twice as many runs at once as
there are cores, and our ngspice runs take a nice value of 10 so that the logic's flow gets its
cores. On 2 cores the ss conversion, about 500 CPU-s, started after 49 minutes and overlapped the
flow's detailed routing, so it got a small share of the cores for most of its time. With the
schematic leaves the same machine passed in 58.6 minutes, because the runs were shorter and there
were two configurations.

## Fix
The convert and model benches state 60 minutes, as the flow and the whole core's conversion do.
No limit or run changed.
The CI run of 44d3746 under `taskset -c 0,1` then passed in 3,033 s (50.6 minutes), with the
same figures.
