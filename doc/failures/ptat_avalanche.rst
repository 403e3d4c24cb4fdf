.. ---------------------------------------------------------------------------
.. ptat_avalanche.rst    reference ratio skewed by HBT avalanche
.. ---------------------------------------------------------------------------

Reference current moved with supply
===================================

In the first cut of gyro_ptat the collectors of the 1:8 pair and of the line
follower sat close to the supply. Scratch runs at tt moved the reference by up
to 19 % between 3.0 and 3.6 V. npn13G2 starts to inject avalanche current near
1.5 V collector-emitter and breaks down near 1.7 V, so the pair's ratio no
longer held.

The collectors now sit lower. An rppd resistor drops about 0.7 V above the
eight-device side, and the line followers return to a PMOS diode one VSG below
the supply. Over 3.0 to 3.6 V every line now moves by 2 % or less in the same
scratch runs. These runs were made outside sign-off and are not part of CI.
