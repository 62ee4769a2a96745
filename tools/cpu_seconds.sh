#!/bin/sh
# prints the CPU time (user and system) of the ngspice process that runs this script through
# its shell command, for the CPU table; ngspice's own rusage gives only elapsed times
pid=$PPID
name=
while [ "${pid:-1}" -gt 1 ]; do
  name=$(cat /proc/$pid/comm 2>/dev/null)
  [ "$name" = ngspice ] && break
  pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null)
done
if [ "$name" != ngspice ]; then
  echo "cpu_seconds.sh: no ngspice process above $$" >&2
  exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{printf "ngspice cpu seconds: %.1f\n", ($14 + $15) / hz}' /proc/$pid/stat
