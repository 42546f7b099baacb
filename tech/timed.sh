#!/bin/bash
# make's SHELL (Makefile: SHELL := tech/timed.sh, .SHELLFLAGS = $@ -c): runs one recipe line in bash and, when
# CPU_LOG is set, appends `<target> <user ticks> <system ticks>` of the processes it waited for (the line's
# whole CPU cost; /proc/<pid>/stat cutime, cstime). tech/cpu_report.tcl adds them up per cell and gate.
# Called with no target ($(shell ...) at parse time: `-c <line>`), it only runs the line.
if [ "$1" = -c ]; then exec /bin/bash -c "$2"; fi
t=$1; shift 2
/bin/bash -c "$1"; rc=$?
if [ -n "${CPU_LOG:-}" ]; then
  read -r cu cs < <(awk '{print $16, $17}' /proc/$$/stat)
  printf '%s %s %s\n' "$t" "$cu" "$cs" >> "$CPU_LOG"
fi
exit $rc
