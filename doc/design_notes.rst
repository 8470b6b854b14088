Design notes
============

Each entry is a design failure met while building the element, with its cause and its fix. Figures name the
run that made them.

Mixer
-----

Conversion gain short with the planned degeneration
   The first cut followed the plan (80 ohm a side, 0.1 V across it, gm*R near 0.95) and gave 1.8 dB of
   conversion gain at tt and 0.3 dB at ff_hot in the mixer's block testbench. The quad switches softly with
   about 0.26 V a side at its gates, which costs about 1.5 dB, and Gm at 2.45 GHz is 10 % under its DC
   value. The degeneration was halved to about 40 ohm (four 160 ohm legs a side). IIP3 still reads +2.8 dBm
   or better at every corner in the same testbench.

IF common mode at ss_hot with the planned 2.5 mA
   With the vb_rf replica set for 2.5 mA at tt (83.4 uA into the replica), ss_hot drew 2.69 mA and the IF
   common mode fell to 1.057 V, because the replica sits at a higher drain voltage than the gm devices and
   its ratio drifts over the corners. The replica current was set to 80 uA, which gives 2.37 mA at tt and
   1.073 V of IF common mode at ss_hot.
