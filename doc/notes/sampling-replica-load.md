# Sampling path: replica node loaded more than vs

The replica of the sampler in the matched delay carried a full copy of the
comparator input device. The real input device has its source floating while
the comparator is reset, so it loads vs much less than the copy loaded the
replica. At ss the replica settled 12 ps later than vs, which showed as a
skew between the two paths in the phase exploration deck.

The comparator copy was removed. vs and vmid carry gate copies of the first
clock driver stage instead, so the replica, vs and vmid carry equal load.
