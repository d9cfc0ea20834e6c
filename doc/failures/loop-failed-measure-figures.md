# Failed measures still gave figures

A failed ngspice measure keeps its old value, and the characterisation dropped only the failed measure's own name. A figure computed from it in the deck, such as a leak current, still reached the loop model, where a failed leak measure became a leak of zero. Every bench run now fails on any failed measure, by name, unless the bench lists that measure as allowed to fail, and a figure line whose value is not a number fails the run too. The fit also fails when the lock voltage of the tuning fit falls outside the 0.30 to 0.80 V control window.
