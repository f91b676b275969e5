# int1_step's common-mode check took the step's own move for settling

## Symptom
After the DAC pairs were held at vcm (3c2dcc9), int1_step on the schematic OTA gave no figure at
ss, -40 C, 1.32 V: the deck stopped with "the output common mode is not within 1 mV of its
settled value at the step", at 1.048 mV. The check compared the output common mode at the end of
the ph2 before the step with that at the end of the step's ph2. Attempt 3b of the stretch row
stopped on the same check at 1.04 to 1.74 mV, and attempt 4 at 3.3 to 3.8 mV.

## Cause
The check measured the move over the step, not the settling before it. A plain ngspice run of the
deck at ss, -40 C, 1.32 V with the common mode printed at earlier ends of ph2 gave, with twenty
balanced cycles, 54.704, 54.703 and 54.705 mV at the last three ends of ph2 before the step and
53.735 mV at the end of the step's ph2: the common mode had settled, and the 8/7 FS step itself
moved it by 0.97 mV. With ten balanced cycles it still moved 0.16 mV a cycle before the step.
At ff, 85 C, 1.08 V the input's full-scale move, which arrives in the ph2 before the step, moved
it by 0.097 mV in that ph2 alone, while the cycles before had settled within 0.003 mV.

## Fix
int1_step runs twenty balanced cycles before the step, and fails if the output common mode
moved by more than 0.1 mV between the ends of ph2 three and two cycles before the step, before
the input moves. Since the common-mode feedback takes a third to a half off its error each cycle,
that leaves the common mode within about 0.2 mV of its settled value. The move that the input and
the step make is printed apart as cm_step_mv (0.24 to 0.61 mV extracted at ff_hot and its
crossings, and up to 0.97 mV on the schematic at ss, -40 C, 1.32 V).
