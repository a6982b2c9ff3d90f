Corner crossings
================

The CI corners move process, supply and temperature together. The crossings
below combine them the other way, as the specification's ranges allow, and
set the passive and bipolar corners against the MOS corner. Each block runs
its shortest bench once at each crossing, with the extracted bandgap core
and the other blocks as schematics, and is held to
the specification's rows. You repeat the runs with ``make crossings``.

+-----------------+-----------+
| Block           | Bench     |
+=================+===========+
| whole regulator | function  |
+-----------------+-----------+
| start-up        | startup   |
+-----------------+-----------+
| regulation loop | loop      |
+-----------------+-----------+
| bandgap         | bgloop,   |
|                 | drift     |
+-----------------+-----------+

+-----------------+-----+-------+-------------+-----------+------------+---------+
| Corner          | MOS | VIO   | Temperature | Resistors | Capacitors | npn13G2 |
+=================+=====+=======+=============+===========+============+=========+
| ss_cold         | ss  | 2.7 V | -40 C       | wcs       | wcs        | wcs     |
+-----------------+-----+-------+-------------+-----------+------------+---------+
| ff_hot_low      | ff  | 2.7 V | 85 C        | bcs       | bcs        | bcs     |
+-----------------+-----+-------+-------------+-----------+------------+---------+
| tt_passives_bcs | tt  | 3.6 V | -40 C       | bcs       | bcs        | wcs     |
+-----------------+-----+-------+-------------+-----------+------------+---------+
| tt_passives_wcs | tt  | 2.7 V | 85 C        | wcs       | wcs        | bcs     |
+-----------------+-----+-------+-------------+-----------+------------+---------+

+----------+------------------------------------+
| Bench    | Parameters                         |
+==========+====================================+
| function | iload = [0, 0.01]                  |
+----------+------------------------------------+
| startup  | tramp = [1e-05], iload = [0, 0.01] |
+----------+------------------------------------+
| loop     | iload = [0, 0.01], esr = [0.01]    |
+----------+------------------------------------+
| bgloop   | iload = [0, 0.01]                  |
+----------+------------------------------------+
| drift    | as in CI                           |
+----------+------------------------------------+

A bench that gives no figure fails its rows. The static benches take their
operating point as they do in CI at the time of the run.

ss_cold
-------

+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Row                                                                                  | Limit                         | Worst        | Where                          | Status               |
+======================================================================================+===============================+==============+================================+======================+
| Output voltage, default trim code, inside the trim range                             | at least 1.128, at most 1.272 | 1.1986 V     | ss_cold iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Start-up: time from the rail reaching 2.7 V to the output staying within 2% of final | at most 200                   | 90.701 us    | ss_cold iload=0.01 tramp=1e-05 | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Regulator loop phase margin, no load to 10 mA, ESR 10 mOhm to 0.5 Ohm                | at least 50                   | 57.306 deg   | ss_cold esr=0.01 iload=0.01    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Bandgap amplifier loop phase margin, inside the running regulator                    | at least 50                   | 65.618 deg   | ss_cold iload=0                | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Reference drift by the box method, -40 to 85 C                                       | at most 80                    | 3.6406 ppm/C | ss_cold                        | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+
| Peak output during start-up from zero, 5% above nominal at most                      | at most 1.26                  | 1.201 V      | ss_cold iload=0 tramp=1e-05    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+--------------------------------+----------------------+

ff_hot_low
----------

+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Row                                                                                  | Limit                         | Worst        | Where                             | Status               |
+======================================================================================+===============================+==============+===================================+======================+
| Output voltage, default trim code, inside the trim range                             | at least 1.128, at most 1.272 | 1.199 V      | ff_hot_low iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Start-up: time from the rail reaching 2.7 V to the output staying within 2% of final | at most 200                   | 60.23 us     | ff_hot_low iload=0.01 tramp=1e-05 | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Regulator loop phase margin, no load to 10 mA, ESR 10 mOhm to 0.5 Ohm                | at least 50                   | 73.307 deg   | ff_hot_low esr=0.01 iload=0       | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Bandgap amplifier loop phase margin, inside the running regulator                    | at least 50                   | 70.888 deg   | ff_hot_low iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Reference drift by the box method, -40 to 85 C                                       | at most 80                    | 3.4003 ppm/C | ff_hot_low                        | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+
| Peak output during start-up from zero, 5% above nominal at most                      | at most 1.26                  | 1.2054 V     | ff_hot_low iload=0 tramp=1e-05    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+-----------------------------------+----------------------+

tt_passives_bcs
---------------

+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Row                                                                                  | Limit                         | Worst        | Where                                  | Status               |
+======================================================================================+===============================+==============+========================================+======================+
| Output voltage, default trim code, inside the trim range                             | at least 1.128, at most 1.272 | 1.2123 V     | tt_passives_bcs iload=0                | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Start-up: time from the rail reaching 2.7 V to the output staying within 2% of final | at most 200                   | 29.902 us    | tt_passives_bcs iload=0.01 tramp=1e-05 | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Regulator loop phase margin, no load to 10 mA, ESR 10 mOhm to 0.5 Ohm                | at least 50                   | 66.849 deg   | tt_passives_bcs esr=0.01 iload=0.01    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Bandgap amplifier loop phase margin, inside the running regulator                    | at least 50                   | 62.597 deg   | tt_passives_bcs iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Reference drift by the box method, -40 to 85 C                                       | at most 80                    | 42.902 ppm/C | tt_passives_bcs                        | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Peak output during start-up from zero, 5% above nominal at most                      | at most 1.26                  | 1.215 V      | tt_passives_bcs iload=0 tramp=1e-05    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+

tt_passives_wcs
---------------

+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Row                                                                                  | Limit                         | Worst        | Where                                  | Status               |
+======================================================================================+===============================+==============+========================================+======================+
| Output voltage, default trim code, inside the trim range                             | at least 1.128, at most 1.272 | 1.18 V       | tt_passives_wcs iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Start-up: time from the rail reaching 2.7 V to the output staying within 2% of final | at most 200                   | 106.51 us    | tt_passives_wcs iload=0.01 tramp=1e-05 | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Regulator loop phase margin, no load to 10 mA, ESR 10 mOhm to 0.5 Ohm                | at least 50                   | 72.071 deg   | tt_passives_wcs esr=0.01 iload=0.01    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Bandgap amplifier loop phase margin, inside the running regulator                    | at least 50                   | 73.218 deg   | tt_passives_wcs iload=0.01             | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Reference drift by the box method, -40 to 85 C                                       | at most 80                    | 43.528 ppm/C | tt_passives_wcs                        | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
| Peak output during start-up from zero, 5% above nominal at most                      | at most 1.26                  | 1.1845 V     | tt_passives_wcs iload=0 tramp=1e-05    | met on the schematic |
+--------------------------------------------------------------------------------------+-------------------------------+--------------+----------------------------------------+----------------------+
