Linearity sweep over its time limit
===================================

The first linearity bench swept the 512 codes in binary order and took 20 minutes for 147 codes, because every
point fell back to gmin stepping. A run of the core alone with ideal gate drives showed the same, 16 of 16 points,
while a latch and driver alone converged at every point: a switch gate that moves by the full supply between
two points takes Newton out of reach of the last solution in the PSP models. A transient with the codes held
20 ns each cost 4.2 s a code against 1.6 s for the sweep at tt, so the sweep was kept, in Gray order so that one
bit moves at each point. It still took 14 to 16 minutes at tt and ran past 30 minutes at the slow and fast
corners, and past 57 minutes at slow with ``.options noopiter``, which was then dropped. The sweep now runs as
four ngspice processes over four quarters of the Gray index range (python/sherot/sweep.py), each on one thread,
and their records are joined before the INL is computed.
