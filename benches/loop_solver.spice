* SOLVER SETTINGS OF THE LOOP DECKS
* Included by the decks that run the comparator and the logic on the 1 MHz
* clock: monitor, offset, power and slice.
* A looser truncation tolerance lets the comparator latch sit at its balance
* point, and steps of up to 100 ns across the firing gave wrong decisions at
* ff_hot. Breakpoints every 5 ns from 15 ns to 70 ns after each clock rise keep
* the step short wherever PH_CMP rises at any corner, and breakpoints in the
* first 8 ns after each clock edge keep the kit latches and flip-flops from
* being stepped across (the wait counter of the gates gained counts without).
* The pulse sources drive nothing; they only place the breakpoints.
.option trtol=1
* PH_CMP cannot fire before RUN rises, so the firing breakpoints start at
* t_firing, which each deck sets a few cycles before its first firing.
Vstep1 step1 0 PULSE(0 1 {t_firing + 0.515u} 5n 5n 5n 1u)
Vstep2 step2 0 PULSE(0 1 {t_firing + 0.535u} 5n 5n 5n 1u)
Vstep3 step3 0 PULSE(0 1 {t_firing + 0.555u} 5n 5n 5n 1u)
Vfall1 fall1 0 PULSE(0 1 1.2n 1n 1n 1n 1u)
Vfall2 fall2 0 PULSE(0 1 5.2n 1n 1n 1n 1u)
Vrise1 rise1 0 PULSE(0 1 0.5012u 1n 1n 1n 1u)
Vrise2 rise2 0 PULSE(0 1 0.5052u 1n 1n 1n 1u)
