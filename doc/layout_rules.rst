================================
Burst Driver Own Layout Rules
================================

1 Design
========

The kit's DRC deck does not ask for guard rings or for matching dummies, so the
project checks both itself. rules/check.py reads each GDS file named to it,
flattens its single top cell and extracts it in KLayout. MOS devices are found
where GatPoly crosses Activ, an nMOS where no pSD covers the channel and a pMOS
where it does. Nets follow diffusion, GatPoly, Cont, Metal1 to TopMetal2 and
their vias, and take their names from the labels on the MetalN.text layers of
the top cell. The generators' parameters are never read.

The two rules are listed below. `make rules` applies the ring rule to stack_n,
stack_p and bias_mirror and the dummy rule to bias_mirror, and `make test` runs
it after the cells are built and before signoff.

.. list-table::
   :header-rows: 1

   * - Rule
     - A cell passes when
   * - Rings
     - every nMOS channel lies in a hole of a closed p+ tap band (Activ under pSD,
       outside NWell) on the net labelled VSS, and every pMOS channel lies in a
       hole of a closed n tap band (Activ in NWell, without pSD) on the net
       labelled VDD, whose NWell also covers the device's Activ
   * - Mirror dummies
     - devices are grouped into rows by the y extent of their channels, the
       lowest and the highest row hold dummies only, and every other row begins
       and ends in a dummy, where a dummy has gate, drain and source on one net
       labelled VSS or VDD

A file that is missing or unreadable, holds no top cell or several, or holds no
MOS device fails with its reason. So does a gate that forms no complete device,
and a crash of the check is counted as a finding. The check prints one line per
finding and a last line of ``rules: PASS`` or ``rules: FAIL (N findings)``, and
exits non-zero on any finding.

2 Tests
=======

tests/test_rules.py draws its own small layouts with the kit's PCells and
canstack's rings, and runs both rules on them. The cases include a ring with one
gap of a single grid step, rings of the wrong type in both polarities, a pMOS
outside any well ring, a well one grid step short of the pMOS, a ring not tied
to its rail, a mirror row with a dummy at one end only in both orders, a missing
dummy row above and below, a dummy on a net that is not a rail, and a missing,
garbled or empty GDS. The built stack_n and stack_p are also checked with one
side of the ring's Activ cut and with the ring's Via1 removed.

3 Planted Faults
================

Two planted faults guard the rules. Each is a patch in tests/faults/ that
signoff applies to a copy of the project, after which `make cells` rebuilds the
layouts and `make rules` must fail with the text given.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must print
   * - no_guard_ring
     - the ring of stack_n is not drawn
     - ``stack_n: nMOS at``
   * - no_mirror_dummies
     - bias_mirror is drawn without its end dummies and dummy rows
     - ``must hold dummies only``

Both faults were caught in ``signoff run signoff/burst_driver.toml`` on commit
ae5aa5a with signoff 1.6c, on 2026-12-20. Under no_mirror_dummies only two rows
remain, so both are reported as the lowest and highest rows. The end-dummy
finding is exercised by the unit tests.

4 Limits of the Check
=====================

The points below are not judged by the rules and were found by probing the
check.

- An nMOS drawn inside an NWell, within a tied p+ ring, passes.
- A dummy may sit on either rail, so an nMOS dummy tied to VDD passes.
- No test fails when the ordering of a row by x is removed, because the
  extraction already returns the devices in that order.
- Any layout format that KLayout reads is accepted, not GDS alone.
