Design review cases that held for the plan
==========================================

Cases from the second review of the plan (read against the plan and the specification, not
simulated by the reviewers). Each entry says what was found, how it was shown here, and what
the design does about it.

Case 1: no single input common mode suits both the slow and the fast corner
---------------------------------------------------------------------------

The plan's biquad half is a flipped voltage follower whose feedback device is a PMOS from
vdd, widened by one level-shifting PMOS follower. Its node A sits two V_SG below vdd, so both
ends of the input common-mode window move with vdd: the input follower needs
V_ICM >= vdd - 3 V_SG + V_sat + swing and the feedback device needs
V_ICM <= vdd - V_SG - V_sat - swing. With V_SG spreading by about +-0.07 V over process and
temperature, slow/0 C/1.14 V allows at most about 0.62 V while fast/70 C/1.32 V needs at least
about 0.78 V: no one value works.

Fix: the biquad half keeps the PMOS input follower (its own n-well tied to its source, so the
DC gain stays unity) but closes the flipped-voltage-follower loop through an NMOS feedback
device from the output to vss, with its gate on node A. Node A then sits one V_GS above vss,
so the lower limit, V_ICM >= V_GS,n - V_SG,p + V_sat + swing, no longer depends on vdd; only the
upper limit (the top current source) does. The window is checked at slow/0 C/1.14 V,
fast/70 C/1.14 V and fast/70 C/1.32 V by the biquad's window bench, and the headroom figures are
in the header of sf_biquad (see the README's review table for the run).
