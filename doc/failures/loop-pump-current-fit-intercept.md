# loop model agreement from a pump current fitted with a free intercept

The loop bench compares the model with the settling run after the phase step, using the pump current measured in the run. That current was the slope of each cycle's charge against its phase error over the first 12 cycles after the step, fitted with a free intercept. Those cycles lie between -268 and -150 ps at tt, too close together to separate a slope from an offset, and the fit read 153 uA while the charge of each cycle divided by its error gave 185 to 196 uA. The model with 153 uA lagged the run, and after the pfd's reset flops were widened the agreement at tt read 20.8 %, over the 20 % row (CI run of commit 014aa55, loop bench).

A cycle at the settled phase error carries no net charge, since that is the operating point that the linear model is taken about, so the fit now goes through that point. The same runs, read again by the corrected code, give 208, 168 and 243 uA and an agreement of 7.0, 8.9 and 7.3 % at tt, ss and ff, and 8.6 % for loop_tt with the reference leading.
