# make lock failed on rows that the typical model run does not make

Once the model bench ran at each corner only the decks that the locked rows at that corner read, `make
lock` stopped after the model run at typical in a fresh clone, before the plots. `signoff sim` judges every
row of a bench at the corner it is given and does not apply a row's own corners, so the spur, supply-ripple
and lock-time rows, which are judged at slow alone, were reported as not measured at typical and the
command returned 1. `signoff run` applies the rows' corners, and CI passed.

`make lock` now drops `signoff sim`'s verdict on the model run, as `make bench` does, and fails instead when
the run's own log names a failed simulation or lacks the model bench's closing `model_wall_s` figure. In a
fresh clone of 991c518 it then ran the loop and model benches and the plots in 1258 s.
