# bias vdet buffer losing gain when sinking at 125 C

The first vdet buffer drove a 40 um wide lvt pmos output device. At 125 C that device needs only about 0.4 V of gate drive, so when vdet had to sink 100 uA its gate rose to within 0.4 V of vdd and the first stage load left saturation. vdet then moved by 7.8 mV at ff and 125 C, against 2 mV at 27 C. The output device was cut to 12 um and the first stage was given 4 um long loads, which keeps its output about 0.6 V below vdd. The largest change for 100 uA sourced or sunk is now 3.4 mV, and the Miller capacitor was raised to 1.35 pF to keep the step response free of ringing.
