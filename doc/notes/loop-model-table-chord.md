# Loop bench: the model's lock code sat on a chord of the ring's curve

The loop bench starts the transistor core at the model's lock (band, trim,
code and fraction) and counts its figures only when the ring's own edges,
over the first ten cycles, lie within 100 ppm of the model's frequency at the
run's mean V_ctl. The first development run at tt (21 December, ring with its
off plates held near the stage output, model table from a model bench run
on the earlier ring) read +371 ppm in both decks. The edge ran early by 5 to
19 ps a cycle, the held error rose from -14 mV to 373 mV, past the end of
gm's table (259 mV), and gm's charge grew to -8 fC a cycle. The restart
moved the code by -0.117 LSB, the counted gain's share of 371 ppm, and the
second start read +416 ppm, so no figure counted. Against the bench's own
table on the present ring the same two starts read +417 and +461 ppm.

The model bench measured the ring at codes 0, 32, 48, 63, 64, 96 and 127 and
the model interpolates frequency and V_ctl linearly between them. The ring's
frequency bends with V_ctl (1.80, 1.50 and 1.32 MHz/mV over the segments from
code 0 to 63 at tt), and at the lock (0.9985 V, between codes 32 and 48) a
quadratic through the three middle points lies 500 ppm above the chord. The
model's lock code was therefore 0.36 LSB too high, and its frequency at any
V_ctl near the lock 400 to 500 ppm too low. Moving the start code cannot
remove an error of the model's table, which is why the restart did not help.

The model bench now adds five codes two apart around the lock code that the
first seven give (42 to 50 at tt), about 0.6 CPU minutes more. With that table
the model locks at code 45.19 instead of 45.55, and the same two runs' first
ten cycles read -108 and -73 ppm against it.

Runs: `signoff sim` of the loop bench at tt on a copy of the configuration,
with the model table of an earlier model bench run (`--parameters`), first
and restarted decks; the bench's block measurements alone at tt before and
after the change; 21 December.
