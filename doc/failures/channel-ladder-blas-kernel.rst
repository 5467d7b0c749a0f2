Channel ladder depends on the BLAS kernel
=========================================

On an AMD EPYC host the ladder generator wrote element values up to 2% away from the committed ``benches/sub/channel.sp``, with the same pinned packages, so the unit test that compares the generator's output with the file failed. Its own pulse check moved only from 0.156% to 0.157%. Forcing OpenBLAS to its AVX-512 kernels (``OPENBLAS_CORETYPE=SkylakeX``) reproduced the committed file exactly, and the AVX2 kernels (``Haswell``, ``Zen``) agreed with each other but not with it. One thread or several gave the same result.

The cause is the complex refinement of the fit, whose least-squares steps are ill-conditioned enough that the rounding of one kernel against another moves the optimum it stops at. The fix pins ``OPENBLAS_CORETYPE=Haswell`` and one thread in ``make channel`` and in the test, so that every x86-64 host with AVX2 writes the same ladder. The ladder was written again under that pin (pulse error 0.157%, delay 1696.67 ps).

A later host
------------

On a later host with the same pinned kernel and package versions, the
generator wrote some elements differently in the fifth or sixth digit
(``3.68497`` against ``3.68498`` for one resistor), in both the project's
virtual environment and one made from Debian's own Python. The vector fit is
ill-conditioned enough that the vector units of two hosts part there. The
test now compares the ladder word by word and its numbers to a relative
0.05%, which no change of the channel that matters to its rows passes.
