.. Written by doc/currents.py from the currents bench, run make currents to remake it.

The table gives each block's current from ``vdd`` and the currents of its biased devices, with the macro as a unit-gain buffer at mid-supply, mid-codes and no load current, at tt, 3.3 V, 27 C, on the schematics (``make currents``, which runs the ``currents`` bench with ``--schematic`` and then ``doc/currents.py``). A block's supply current is the sum of the drain and source currents of its devices on ``vdd``. Repeated units are given as their count times the current of one, the largest of the group. Devices that carry under 0.5 uA (switches, clamps, logic and power-down devices) are left out.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current
     - Devices
   * - ``nanrail_ctrl`` (``xctrl``)
     - 0.2 uA
     - none
   * - ``nanrail_inswitch`` (``xinsw``)
     - 0.0 uA
     - none
   * - ``nanrail_bias`` (``xbias``)
     - 65.7 uA
     - ``xmcn2`` 15.3 uA, ``xm1`` 8.59 uA, ``xmp5s`` 8.58 uA, ``xmp5b`` 8.58 uA, ``xmp5a`` 8.58 uA, ``xmf2`` 8.52 uA, ``xmf1`` 8.52 uA, ``xmn5s`` 8.38 uA, ``xmn5b`` 8.38 uA, ``xmn5a`` 8.38 uA, ``xmcn3b`` 7.65 uA, ``xmcn3a`` 7.65 uA, ``xmcn1b`` 7.65 uA, ``xmcn1a`` 7.65 uA, ``xm3b`` 4.3 uA, ``xm3a`` 4.3 uA, ``xm4b`` 4.23 uA, ``xm4a`` 4.23 uA, ``xmcp5`` 4.16 uA, ``xmcp4`` 4.16 uA, ``xmcp3`` 3.75 uA, ``xmcp1`` 3.75 uA, ``xmcp2`` 3.75 uA, ``xm2d`` 2.12 uA, ``xm2c`` 2.12 uA, ``xm2b`` 2.12 uA, ``xm2a`` 2.12 uA
   * - ``nanrail_trimref`` (``xtrimref``)
     - 13.3 uA
     - ``xm4`` 5.01 uA, ``xm2`` 5.01 uA, ``xm3`` 1.43 uA, ``xm1`` 1.43 uA, ``xwvb`` 1.37 uA, ``xwva`` 1.37 uA
   * - ``nanrail_input`` (``xinput``)
     - 73.2 uA
     - ``xtn1 to xtn4`` 4 x 10.5 uA, ``xtp1 to xtp4`` 4 x 10.2 uA, ``xtn5 to xtn7`` 3 x 10.5 uA, ``xtp5 to xtp7`` 3 x 10.2 uA, ``xnm2`` 15.8 uA, ``xnm1`` 15.8 uA, ``xpm1`` 15.3 uA, ``xpm2`` 15.3 uA, ``xn2`` 5.72 uA, ``xn1`` 5.72 uA, ``xp1`` 4.64 uA, ``xp2`` 4.64 uA, ``xns2`` 0.868 uA, ``xps1`` 0.868 uA, ``xns1`` 0.868 uA, ``xps2`` 0.867 uA
   * - ``nanrail_sum`` (``xsum``)
     - 86.7 uA
     - ``xmpa1 to xmpa4`` 4 x 10.8 uA, ``xmpb1 to xmpb4`` 4 x 10.8 uA, ``xmnb1 to xmnb4`` 4 x 10.4 uA, ``xmna1 to xmna4`` 4 x 10.4 uA, ``xmpca`` 37 uA, ``xmnfc`` 37 uA, ``xmnca`` 37 uA, ``xmpcb`` 37 uA, ``xmncb`` 37 uA, ``xmnab`` 20.7 uA, ``xmpab`` 16.3 uA
   * - ``nanrail_output`` (``xout``)
     - 404.4 uA
     - ``xpdr0 to xpdr12`` 13 x 31.1 uA, ``xndr0 to xndr7`` 8 x 50.5 uA
   * - ``nanrail_trimdac`` (``xdac``)
     - 0.0 uA
     - ``xbit5_switch`` 0.662 uA, ``xib_switch`` 0.662 uA
   * - ``nanrail_raildac`` (``xdach``)
     - 0.0 uA
     - none
   * - ``nanrail_raildac`` (``xdacl``)
     - 0.0 uA
     - none
   * - All blocks
     - 643.4 uA
     - the supply source reads 643.4 uA
