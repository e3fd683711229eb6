#!/bin/sh
# ----------------------------------------------------------------------
# cpu_seconds.sh  CPU time of the calling ngspice run, as a figure
# ----------------------------------------------------------------------
# ngspice's own rusage gives wall time only, so the time is read from
# /proc for the nearest ngspice among this shell's ancestors.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
  [ "$(cat /proc/"$pid"/comm)" = ngspice ] && break
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds.sh: no ngspice above this shell" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15) / hz }' /proc/"$pid"/stat
