sa_flop clock to q
==================

The first output stage was a NAND SR latch behind the sense amplifier with an inverter to q. Its
clock to q was 344 ps (q rising) and 288 ps (q falling) at tt into a kit flip-flop input and 20 fF of
wire, three and two gate delays behind a sense amplifier that resolves in 70 ps. Wider NAND devices gave
232 ps. The latch now drives q and its complement straight from the sense amplifier outputs (a PMOS from
its own side, an NMOS through an inverter from the other) with a weak keeper, which gave 154 ps at tt in
the same transient of the flop alone.
