* START SETTLED (design review R6)
* With every switch closed at time zero, S4 and S6 hold the outputs at VOCM and the
* control-side refresh switches hold CTRL at VCMREF, so no .ic is needed.

* Newton start for the operating point (design review V7)
* From a cold guess the plain operating point wandered for thousands of iterations at ff 105 C
* and on most mismatch samples, and gmin stepping failed where the class-A domain rails of the
* switch driver gave way under the stepping conductance. The node sets are the stage's own
* solution at the nearest sign-off state, and each deck sets start_temp before it runs.
.include start_stage.sp
