# Run by a deck's `shell sh threads_probe.sh`: print the Threads line of the
# ngspice process that started it (the nearest ancestor named ngspice).
p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
  p=$(awk '/^PPid:/ {print $2}' /proc/$p/status)
done
grep '^Threads:' /proc/$p/status
