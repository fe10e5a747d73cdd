# make presets wrote an empty table on a fresh build folder

`make presets` on a build folder without earlier preset runs wrote benches/oscillator_presets.csv with its header alone. The recipe named the runs' folders with make's wildcard, which make expands before the recipe's first line runs, so it listed the folders that existed before the recipe removed them, none in a fresh folder. The table had come out right before only because the previous runs' folders were still there.

Fix: the collecting line names the folders with a shell glob, which is expanded when that line runs, after every run has finished.
