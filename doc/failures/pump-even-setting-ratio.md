# Even-mode pump setting from the wrong gain ratio

The 32-unit pump was first split into 17 units that always run and 15 that run in odd mode only, which puts the even-mode current at 8.5/16 of the odd-mode current. With the Kvco at the lock point from the vco_tune bench and the PFD gain ratios from the pfd bench, Icp·Kvco/N in even mode then came out 6% low at tt against odd mode, and about 9% low at fast with the tt gain ratios. The split is now 18 and 14 units, so the even setting is 9/16 again, and the two modes agree within 1% at tt and within 5% at slow and fast.
