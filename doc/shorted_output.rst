Shorted output
==============

The current limit senses a 1/1000 copy of the pass device in an rhigh
resistor. Its main path is filtered at about 5 kHz, so the limit loop closed
on ea does not ring through the lag resistor. A second, unfiltered path trips
about 0.3 V higher on the same sense node and lifts ea as soon as the pass
current overshoots. This bounds the peak while the filtered path catches up.

The shorted-output run starts the regulator from zero at 10 mA and at no
load, shorts vout to ground through 10 mOhm from 500 to 700 us, closing and
opening the short over 1 us, and releases it. The runs are at ff_hot (ff,
3.6 V, 85 C, bcs passives) and at ff_hot_low (ff, 2.7 V, 85 C, bcs
passives), with the extracted bandgap core and the other blocks as
schematics. You repeat them with ``make short``.

The settled current is the mean VIO current over the last 10 us of the
short. The recovery time runs from the release until the output stays within
2% of its final value. The stress figures are the largest voltages over the
whole recorded run (400 us to 1.3 ms) of every sg13_hv device, the
gate-source voltage and the largest of its six terminal pairs.

Results
-------

+-----------------------+-----------------------+--------------------------+--------------+--------------------+---------------------+---------------------+------------------------+
| Run                   | Peak VIO current (mA) | Settled VIO current (mA) | Pass VSG (V) | Largest hv VGS (V) | Largest hv pair (V) | Recovery to 2% (us) | Peak after release (V) |
+=======================+=======================+==========================+==============+====================+=====================+=====================+========================+
| ff_hot iload=0        | 75.65                 | 47.18                    | 2.376        | 2.543              | 3.6                 | 50.16               | 1.207                  |
+-----------------------+-----------------------+--------------------------+--------------+--------------------+---------------------+---------------------+------------------------+
| ff_hot iload=0.01     | 77.87                 | 47.18                    | 2.384        | 2.384              | 3.595               | 62.52               | 1.198                  |
+-----------------------+-----------------------+--------------------------+--------------+--------------------+---------------------+---------------------+------------------------+
| ff_hot_low iload=0    | 60.22                 | 41.73                    | 1.943        | 1.943              | 2.7                 | 56.36               | 1.206                  |
+-----------------------+-----------------------+--------------------------+--------------+--------------------+---------------------+---------------------+------------------------+
| ff_hot_low iload=0.01 | 61.81                 | 41.73                    | 1.955        | 1.955              | 2.696               | 68.13               | 1.198                  |
+-----------------------+-----------------------+--------------------------+--------------+--------------------+---------------------+---------------------+------------------------+

Verdicts
--------

+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Row                                                             | Limit                   | Worst | Where             | Status                              |
+=================================================================+=========================+=======+===================+=====================================+
| VIO current at the end of a 200 us hard short                   | at least 20, at most 60 | 47.18 | ff_hot iload=0    | met on the schematic                |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Largest pass device VSG, before, during and after the short     | at most 3               | 2.384 | ff_hot iload=0.01 | met on the schematic                |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Largest gate-source voltage of any sg13_hv device               | at most 3.3             | 2.543 | ff_hot iload=0    | met on the schematic                |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Largest voltage between any two terminals of any sg13_hv device | at most 3.6             | 3.6   | ff_hot iload=0    | met on the schematic                |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Peak output after the release, 5% above nominal at most         | at most 1.26            | 1.207 | ff_hot iload=0    | met on the schematic                |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Peak VIO current during the short, reported                     | no limit                | 75.65 | ff_hot iload=0    | measured on the schematic (stretch) |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+
| Time from the release to the output staying within 2%, reported | no limit                | 50.16 | ff_hot iload=0    | measured on the schematic (stretch) |
+-----------------------------------------------------------------+-------------------------+-------+-------------------+-------------------------------------+

Worst devices
-------------

+-----------------------+------------------------------+-------------------------------+
| Run                   | Largest pair                 | Largest VGS                   |
+=======================+==============================+===============================+
| ff_hot_iload_0        | xdut.xloops.xstartup.xmvs db | xdut.xloops.xstartup.xmcs gs  |
+-----------------------+------------------------------+-------------------------------+
| ff_hot_iload_0.01     | xdut.xloops.xstartup.xmvs db | xdut.xloops.xlimit.xmsense gs |
+-----------------------+------------------------------+-------------------------------+
| ff_hot_low_iload_0    | xdut.xloops.xstartup.xmvs db | xdut.xloops.xlimit.xmsense gs |
+-----------------------+------------------------------+-------------------------------+
| ff_hot_low_iload_0.01 | xdut.xloops.xstartup.xmpq ds | xdut.xloops.xlimit.xmsense gs |
+-----------------------+------------------------------+-------------------------------+
