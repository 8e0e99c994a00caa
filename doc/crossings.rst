=====================================
reufold runs at the crossings
=====================================

1 Runs
======

The specification's ranges allow four corners beyond the five of the
sign-off: slow transistors at the highest supply, fast transistors at the
lowest supply and 105 C, and passives against transistors. Each block's
shortest bench was run once at each of them by ``make crossings``, which
calls ``signoff sim benches/crossings/crossings.toml BENCH --corner C`` for
the ota, common_mode, stability, startup, noise, settling and offset
benches. The corners are defined in benches/crossings/crossings.toml. The
core was the extracted drawn core, and every other block its schematic.
The run was made on the working tree of commit 8151fd1, after the repairs
of the CMFB's offset, the OTA's amplify noise and the zero comparison, as
``signoff sim benches/crossings/crossings.toml`` with the seven benches and
the four corners in one call, and its log was read for the table. Every
bench ran at every crossing.

The table below lists the rows that these benches carry.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, 1.32 V, -40 C
     - ff, 1.14 V, 105 C
     - ss, 105 C, bcs passives
     - ff, -40 C, wcs passives
   * - dc_gain (dB, at least 66)
     - 94.8
     - 76.1
     - 77.7
     - 95.4
   * - output_cm (mV, at most 15)
     - 3.7
     - 1.9
     - 1.9
     - 2.3
   * - pm_amplify (deg, at least 60)
     - 81.5
     - 80.2
     - 77.5
     - 81.3
   * - pm_cmfb (deg, at least 50)
     - 79.3
     - 82.1
     - 81.1
     - 79.0
   * - startup (ns, at most 1000)
     - 331
     - 537
     - 296
     - 255
   * - noise (uV, at most 350)
     - 189
     - 299
     - 296
     - 190
   * - settling (mV, at most 0.4)
     - 0.140
     - 0.013
     - 0.023
     - 0.059

2 A case settled
================

At slow transistors, 1.32 V and -40 C the ota bench first reported 36.8 dB.
All but one point of its DC sweep lay on the feedback line; at -0.375 V
every convergence aid of ngspice failed in turn and a last gmin stepping
returned a point 3.4 mV off it, which the derivative read as the low gain.
The stage's full-scale settling at the same crossing was 0.106 mV. The
bench's 1 Gohm feedback resistors were replaced by controlled sources with
the same equations and no load (design failure note OTA gain sweep off its
feedback line at one point), and the crossing then gave 91.1 dB
(``signoff sim signoff/reufold.toml ota --corner ss_cold --at vdd=1.32``,
working tree of this change on commit e702162). The case is kept as the
project row dc_gain_ss_1v32 of the stage's configuration, so CI runs it.
The table above comes from the later run of every bench named in
section 1.
