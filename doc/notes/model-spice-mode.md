# Block figures that depend on ngspice's compatibility mode

Run by hand from a signoff folder, the OTA deck gave OTA2 a gm 29% lower than `signoff sim` gave from the same deck and netlist (22.1 against 31.0 uS at code 0, 115.6 against 130.7 uS at code 32, q_sel 10, tt), and the loop at tt gave 9.67 against 9.95 MHz. OTA1 moved by 1.5%.

Cause: signoff starts ngspice with a start-up file of its own (SPICE_USERINIT_DIR) that sets `ngbehavior=hsa`, and the hand runs lacked it. Every figure of the project comes from signoff's mode. The device that reads differently between the two modes was not traced; the fast cell and the matched cell share the poly degeneration resistors (res_high_po, 1 by 1 um), and the fast cell's gm leans harder on them.

Fix: the model bench runs its decks with the environment that signoff gives a command bench, so they run in the same mode, and it stops with an error where that start-up file is missing. A hand run of a model deck must set SPICE_USERINIT_DIR to a folder holding signoff's start-up file.
