# optable: sweep levels lost between analyses

## Symptom
The first operating-point deck printed trip_code0_v = 0 and carried on, and the operating point that followed was taken at inp = 0 V. The log said "&threshold: no such variable" and "Cannot evaluate".

## Cause
A vector made with `let` belongs to the plot of the analysis that was current when it was made. The threshold and the window ends were made after the coarse sweep, so the fine sweep's `meas` and the check after it looked them up in a new plot and found nothing. The check compared against a missing vector and did not stop the run.

## Fix
The threshold and the window ends are copied into string variables (`set threshold = "$&threshold"`) before the next analysis, as the half-unit bench does, and the checks compare against those. The figure script also fails on any "Cannot evaluate" or error line in the log, so a lost level can no longer pass as a number.
