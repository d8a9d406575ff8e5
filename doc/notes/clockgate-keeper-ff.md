# Clock gate: keeper held the request at ff

The clockgate bench at ff (1.89 V, -40 C) failed its own check: ack never
fell after the first request, so the gate stayed open. The first flop's master
could not pull its node high. Its clocked pfet stack (two 0.84 um devices in
series) lost against the keeper's nfet (0.42/1.0 um), which is relatively
strong at the cold fast corner. At tt and ss the same ratio had worked.

The keeper nfet was lengthened to 2.0 um, the keeper pfet stays at 1.0 um,
and the master stages were widened to 0.64/1.68 um. The divider's count uses
the same keeper, and it was changed the same way. The bench then passed at
all five corners, with the ff figure at 46.8 %.
