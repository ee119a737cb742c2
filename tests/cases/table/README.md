# Cases of the typical-corner table

model.tt.txt and osc.tt.txt are the printed output of `signoff sim` of the model bench (run 11 of the README) and the osc bench (run 10) at tt, each with the exit line that the Makefile appends. crash/model.tt.txt is written here: a bench that stopped with an error.
