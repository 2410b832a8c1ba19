#!/bin/sh
# ==============================================================================
# cpu_time.sh   CPU time of the ngspice run that calls it
# ==============================================================================
# ngspice's rusage times are wall-clock, so a deck calls this through `shell`
# just before its end. It prints nothing if no ngspice calls it.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{printf "ngspice_cpu_s = %.2f\n", ($14 + $15) / tick}' "/proc/$pid/stat"
    exit 0
  fi
done
exit 1
