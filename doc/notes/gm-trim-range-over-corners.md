# gm: trim range shrinks at ss and the 7-to-8 step goes backwards

The model bench measures the transconductor's small-signal charge per volt
at each trim, from two held errors near +-40 mV at the loop's vmid, with V_ctl
on the ctrl block at the lock code. Relative to trim 8 it gave the table below.

| Corner | trim 0 | trim 7 | trim 8 | trim 15 |
|---|---|---|---|---|
| tt | 0.841 | 1.012 | 1.000 | 1.141 |
| ss | 0.936 | 0.976 | 1.000 | 1.022 |
| ff | 0.781 | 1.013 | 1.000 | 1.197 |

The logic was first written for a law of 0.5 to 1.5 (design review, finding
R19), and at ss the whole trim now moves the gain by 9 %. At tt the
four trim bits alone add 3.5, 5.3, 9.0 and 15.9 % to the gain of trim 0, so
the lowest bit is about 1.7 times its binary share. The step from trim 7 to 8
is then -1.2 % at tt and -1.3 % at ff, and 11 to 12 is -0.1 % at tt. At ss
the bits add 0.6, 1.6, 3.3 and 6.4 %, and the steps of the lowest bit lie
between -0.7 and +0.6 %. The cause has not been looked into yet.

No fix has been made. Runs: signoff sim with the model bench at tt, ss and
ff (benches/model_gm.sp, gm/trimNN_+-040mv).
