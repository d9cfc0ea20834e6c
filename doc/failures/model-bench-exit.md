# Model bench exit on one unmade figure

The first model bench returned a failure whenever any row's figure was missing, and its command then
exited with status 1. At typical the lock-time model rejected the odd-mode search, so the whole bench
exited 1 and signoff took every model row as unmeasured, spur, margin and jitter included, although they
had all been printed. The bench now raises only when a simulation fails or a bench prints too little. A
figure that the model itself cannot make (a search that fails, a loop that does not settle) is named in
the log and left unprinted, so that its own row fails and the others are still judged.
