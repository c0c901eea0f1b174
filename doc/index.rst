botsine
=======

botsine sizes, lays out and signs off the sine-shaping feedback mixer of an
undersampled bandpass continuous-time sigma-delta ADC, with the comparator
latch and the delay buffer that feed it, on SKY130 at 1 GHz now and on SG13G2
at 3.26 GHz later. You set it up with ``make setup`` and sign it off with
``make signoff``. :doc:`design` describes the circuit and how it is sized, and
:doc:`design_review` lists the faults found when the plan was reviewed and how
each one is covered.

.. toctree::
   :hidden:

   design
   design_review
