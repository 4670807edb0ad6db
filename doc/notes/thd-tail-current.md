# Low-pass THD of 5% at tt

The first THD run at tt gave 5.5% with the OTA tails at 5 uA. A 5 uA peak input needs 5 uA peak from the follower and from OTA3, so each pair was steered fully to one side at the peaks (HD3 5.1%, HD5 1.8%).

The tails were doubled to 10 uA and every mirror widened with them, so a full-scale input steers half of each side's current. The pair was narrowed to W=5 L=1 (gm/ID near 15), which keeps gm near 84 uS at code 32, and the DAC base leg went from 24 to 16 LSB to hold gm(63)/gm(32) above 1.35. C1 and C2 grew to 1.30 pF and Rz fell to about 0.5 kohm, where the fitted Q returned to 1.0. THD then read 5.2%, now dominated by HD2, which is the second note below.
