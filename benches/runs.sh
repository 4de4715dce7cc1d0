#!/bin/sh
# counts the ngspice runs that the own benches report in one signoff run folder
folder=${1:?usage: benches/runs.sh SIGNOFF_RUN_FOLDER}
find "$folder" -path '*/spec/*' -name command.log -exec grep -h '^ngspice_runs = ' {} + 2>/dev/null |
	awk '{ runs += $3; benches++ } END { printf "ngspice runs of the own benches: %d in %d bench runs\n", runs, benches }'
