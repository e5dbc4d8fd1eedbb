#!/bin/sh
# prints the cpu time of the ngspice process that called it
pid=$$
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/$pid/comm 2>/dev/null)
  if [ "$name" = ngspice ]; then
    ticks=$(getconf CLK_TCK)
    awk -v t="$ticks" '{ sub(/^.*\) /, ""); printf "cpu_s = %.1f\n", ($12 + $13) / t }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "cpu_time: no ngspice process above this shell" >&2
exit 1
