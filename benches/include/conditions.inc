* ----------------------------------------------------------------------------
* conditions.inc    bench conditions and code decoding of llanotune
* ----------------------------------------------------------------------------
* Every deck and the model read these values from here. ngspice keeps the
* last definition of a parameter, so a deck that needs another code or Q
* setting sets it after this include or with alterparam, never before.

* ============================================================================
* References
* ============================================================================
.param vcm     = 1.0
.param vrst    = 0.6
.param vthr    = 1.2
.param dv_cal  = 31.6m

* source impedance of vcm, which also takes the current of every load
.param rs_vcm  = 100

* Mid-ramp level of the replica, (vrst + vthr)/2, where its copies are
* characterised. It is typed rather than computed, because the model's lead
* deck holds devices with every terminal at this level, and their capacitance
* moves by 1% with its last bit; the model's test checks the sum.
.param vmid    = 0.9

* ============================================================================
* Code and Q setting
* ============================================================================
.param code    = 32
.param q_set   = 2

* DAC bit levels, 0 or 1
.param b5      = {floor(code/32)}
.param b4      = {floor(code/16) - 2*floor(code/32)}
.param b3      = {floor(code/8) - 2*floor(code/16)}
.param b2      = {floor(code/4) - 2*floor(code/8)}
.param b1      = {floor(code/2) - 2*floor(code/4)}
.param b0      = {code - 2*floor(code/2)}

* q_sel1 and q_sel0, and the OTA2 unit lines as the kit gates of the logic
* interface decode them: sb = q_sel1, sc = !q_sel1 & q_sel0, sd = q_sel1 & q_sel0
.param q1      = {floor(q_set/2)}
.param q0      = {q_set - 2*floor(q_set/2)}
.param lsb     = {q1}
.param lsc     = {(1 - q1)*q0}
.param lsd     = {q1*q0}

* ============================================================================
* Levels for the control sections
* ============================================================================
* Named apart from the nodes, because a saved node vector of the same name
* would hide the constant.
.csparam level_cm  = {vcm}
.csparam level_rst = {vrst}
.csparam level_thr = {vthr}
