#!/bin/sh
# Prints the processor time of the nearest process above this one named $1 (ngspice unless
# given), with the children it has already reaped, as the figure cpu_seconds.
name=${1:-ngspice}
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != "$name" ]; do
  pid=$(sed 's/.*) //' /proc/$pid/stat | cut -d' ' -f2)
done
if [ "$pid" -le 1 ]; then
  echo "cpu_seconds: no $name process above this one" >&2
  exit 1
fi
sed 's/.*) //' /proc/$pid/stat |
  awk -v ticks="$(getconf CLK_TCK)" '{ printf "cpu_seconds = %.1f\n", ($12 + $13 + $14 + $15) / ticks }'
