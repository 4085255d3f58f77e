Design failures
===============

Each failure met while designing Jerlo is kept here with its cause and fix. Block-bench runs
were made on the kit's corner models at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and
fast (ff, 1.32 V, 70 C).

Test injection
--------------

Thin-oxide input shorting switch leaked into the electrodes
   At the fast corner every sg13_lv_nmos size leaked 0.15 to 3 nA into a pad held at 0 V, and
   stacks of two or three devices still leaked 45 to 69 pA against a 100 pA aim. The cause is
   the thin-oxide device's low threshold. The NMOS half is now an sg13_hv_nmos of 1u/0.45u,
   which leaks 3.1 pA there and still shorts a 10 pF pad in 3 us at the slow corner.

Thin-oxide PMOS half of the shorting switch leaked with the pad at VDD
   A pad sweep at the fast corner found 323 pA through a minimum sg13_lv_pmos with the pad at
   1.32 V. The PMOS half is now an sg13_hv_pmos of 0.3u/0.4u, which leaks 8.4 pA there.
