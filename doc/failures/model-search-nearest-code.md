# Search code against the nearest code

The lock-time model checked the searched band code against the code nearest the target and failed when
the two codes' counts differed by more than one. At typical in odd mode the target fell almost halfway
between codes 3 and 4, the search kept code 3 and the counts of the two codes differed by seven, so the
model rejected a correct search. Because each count is floored, the check must compare how far each code's
count misses 240: a searched code is now accepted when its miss exceeds the nearest code's miss by at most
one count.
