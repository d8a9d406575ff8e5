# Lock detection held off by runs of nine equal signs

With the stand-in loop settled within +-30 ps, lock was not declared in the
first two microseconds. The integral path is bang-bang and the proportional
path settles with a time constant of about five reference cycles, so the
decisions form a limit cycle whose half period is 6 to 12 cycles. The lock
detector restarted its 64-cycle count at every run of more than 8 equal signs.
The run limit is now 16, which still refuses a loop that drifts through the
window, because such a loop holds one sign for far longer.
