#!/bin/sh
# Writes the CPU time of the calling ngspice process to cpu_time.txt, because
# this ngspice build has no 'rusage cputime'. Walks up from this shell to ngspice.
pid=$$
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/$pid/comm 2>/dev/null)
  if [ "$name" = "ngspice" ]; then
    ticks=$(getconf CLK_TCK)
    awk -v t="$ticks" '{ sub(/^.*\) /, ""); printf "%.3f\n", ($12 + $13) / t }' /proc/$pid/stat > cpu_time.txt
    exit 0
  fi
  pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "cputime.sh: no ngspice above this shell" >&2
exit 1
