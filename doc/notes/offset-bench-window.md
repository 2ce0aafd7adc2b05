# Offset bench: window inside the start-up

## Failure

The first trim span run read 2.6 mV from code 0 to code 32 instead of about 12 mV, as if the trim had lost four fifths of its step.

## Cause

The 16-cycle window of the first-integrator offset bench opened at cycle 4. The switched-capacitor common-mode feedback of OTA1 starts with its tail gate near 0 V and needs about 27 cycles to bring the outputs off the rail (the start-up bench reads 20 to 27 cycles over the corners), so the window measured an integrator that was not yet integrating.

## Fix

The window now runs from cycle 32 to cycle 48. The span then read 11.87 and 11.61 mV at tt. The remaining 3% shortfall came from Cs, whose units had been drawn without the kit's 0.15 um edge and gave 1.027 pF; they are now drawn at 11.03 um.
