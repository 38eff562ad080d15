Design failures
===============

No circuit has been simulated on its benches yet, so no design failure is recorded. Each failure met from now on gets a short note here with its cause and fix, and each attempt at a row that stays unmet is recorded here too.
