#!/bin/sh
# counts the ngspice runs that the own benches report in one signoff run folder: the total, then
# each register's runs by bench and corner, from the PREFIX_ngspice_runs figures
folder=${1:?usage: benches/runs.sh SIGNOFF_RUN_FOLDER}
logs=$(find "$folder" -path '*/spec/*' -name command.log | LC_ALL=C sort)
if [ -z "$logs" ]; then
	echo "runs.sh: no command.log under $folder/spec" >&2
	exit 1
fi
# shellcheck disable=SC2086
awk '
FNR == 1 { count = split(FILENAME, parts, "/"); bench = parts[count - 2]; corner = parts[count - 1] }
/^ngspice_runs = / { runs += $3; benches++ }
/^[a-z0-9]+_ngspice_runs = / {
	prefix = $1
	sub(/_ngspice_runs$/, "", prefix)
	lines[++listed] = sprintf("%-10s %-16s %-8s %d", bench, corner, prefix, $3)
}
END {
	printf "ngspice runs of the own benches: %d in %d bench runs\n", runs, benches
	for (i = 1; i <= listed; i++) print lines[i]
}' $logs
