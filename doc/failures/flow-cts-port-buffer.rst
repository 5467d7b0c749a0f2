Word clock skipped by the tree builder
======================================

Seen
   With the word clock's gate kept, the tree builder reported
   ``CTS-0105 Net "net522" already has clock buffer output523. Skipping...``
   for ``ckw`` and built a tree for ``ck1g5`` alone. The inverter would then
   have driven all 460 registers of the word clock (a test of the clock tree
   stage on ``3_place.odb`` of the first flow run).

Cause
   The placement stage buffers every port. The buffer of the ``ckw`` output
   port (a ``BUFx2``) sits on the word clock net, and ``BUFx2`` was among the
   tree's buffers, so the tree builder took the net for one that already had
   a tree.

Fix
   ``CTS_BUF_LIST`` in ``flow/config.mk`` names the tree's buffers from
   ``BUFx4`` up. The port buffer is then an ordinary load, and the tree for
   ``ckw`` is built.
