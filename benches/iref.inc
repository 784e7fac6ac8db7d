* Bench reference current, 5 uA from a PMOS mirror on vdd
* The mirror's diode runs from a bench supply of its own, so i(vdd) carries only what enters the iref pin.
vbench bench 0 {vdd}
ibench bench_gate 0 5u
xbench_diode bench_gate bench_gate bench bench sg13_lv_pmos w=4u l=2u ng=1 m=1
xbench_source iref bench_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
