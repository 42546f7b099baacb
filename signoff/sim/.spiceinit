* ngspice init beside the sign-off decks (CI runs with an empty HOME): one thread per run
set num_threads=1
