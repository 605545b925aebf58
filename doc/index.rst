Vemta reference manual
======================

Vemta characterises random mismatch of the IHP sg13g2 low-voltage transistors over temperature and, in later
releases, the delay spread that it gives the kit's sequential cells. Every figure comes from the project's own
ngspice runs on the kit under ``$PDK_ROOT``. The method follows "Modeling of Temperature Variations in MOSFET
Mismatch for Circuit Simulations" (sections 2 and 4).

.. toctree::

   release1
   release2
   design_review
