Release run
===========

The release run is ``signoff run signoff/jabtick.toml --release``, run once on a clean clone of commit 5daa3d4 after ``make venv cosim``, on 2026-12-22, on an 8-core machine that ran a clean-clone ``.ci/run`` of a later commit beside it for most of its time. It took 114 minutes of wall time and 435.6 minutes of CPU (user 435m33.5s, system 4m24.8s, from ``time``). Every row of the specification and every project row passed at every corner, the three faults were caught, and the verdict was ``SIGNOFF PASS``.

The clone had no ``../shared`` beside it, so the run's lock check was not applicable. ``signoff lock`` run from the project at commit 179889e, which differs from the release commit only in documents, the pending list's text and the Makefile's flow target, gave ``LOCK PASS`` (0 of 1 locked files missing or changed). The rows with no colon in ``signoff/pending`` are open findings, a listed miss of the logic bench and the layout fault that has nothing to act on, and the sign-off does not judge them. Its figures are in the README's table of results and in the datasheet.

The output below is as printed.

::

   signoff 1.6c: jabtick (models, asap7); logs in build/signoff/jabtick
   N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: jabtick is a PLL whose blocks are judged by its specification rows on transistor benches; none of its cells is a logic cell with a timing table
   N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: jabtick is a PLL whose blocks are judged by its specification rows on transistor benches; none of its cells is a logic cell with a timing table
   N/A   lock         there is no ../shared/lock, so nothing was compared
   N/A   logic        no Liberty is given, and [[spec]] rows judge the model: jabtick is a PLL whose blocks are judged by its specification rows on transistor benches; none of its cells is a logic cell with a timing table
   N/A   reference    no Liberty is given, and [[spec]] rows judge the model: jabtick is a PLL whose blocks are judged by its specification rows on transistor benches; none of its cells is a logic cell with a timing table
   N/A   rebuilt      no [[rebuilt]] view is listed
   PASS  spec         33 of 33 items passed, 6126 s
           note: jt_vco: simulated from the SPICE netlist, with no layout extracted
           note: jt_dtc: simulated from the SPICE netlist, with no layout extracted
           note: jt_div23, jt_mmd, jt_retime: simulated from the SPICE netlist, with no layout extracted
           note: jt_tspc8, jt_swap, jt_sampler, jt_outbuf: simulated from the SPICE netlist, with no layout extracted
           note: lock_typical: the first closed loop on transistors is held at the typical corner, and the row lock holds it at every corner
           note: jt_pfd, jt_cp, jt_lf, jt_vco, jt_div23 and 5 more: simulated from the SPICE netlist, with no layout extracted
           note: power: the specification states loop power at the typical corner
           note: jt_pfd, jt_cp, jt_lf, jt_vco, jt_bbpd and 1 more: simulated from the SPICE netlist, with no layout extracted
           note: stretch row jitter_stretch, met on the schematic: 0.760655 ps (at most 4) at ss; 6 values from 0.49548 to 0.76065
           note: logic_bench: RTL simulation has no process corner, so the bench runs once
           note: logic_reset: RTL simulation has no process corner, so the bench runs once
           note: setup_slack: the flow times its own slow and fast corners with a 5% derate in one run
           note: hold_slack: the flow times its own slow and fast corners with a 5% derate in one run
           note: route_violations: the flow routes the logic once and checks its own rules
           note: jt_lf: simulated from the SPICE netlist, with no layout extracted
           note: jt_pfd, jt_cp: simulated from the SPICE netlist, with no layout extracted
           note: jt_bbpd, jt_outbuf, jt_pfd, jt_cp: simulated from the SPICE netlist, with no layout extracted
           note: commands that simulate no corner: logic (the logic is simulated in Icarus as RTL, which has no process corner; the closed-loop cases run the model on the block figures of tt, ss and ff themselves), flow (the flow times its own slow and fast corners in one run)
           note: the project's own commands, whose figures are taken as printed: vco, dtc, mmd, monitor, loop, spur, model, logic and 4 more
   N/A   goals        no [[goal]] has a bound
   PASS  faults       3 of 3 items passed, 728 s
   SIGNOFF PASS jabtick: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
   
   real	114m15.731s
   user	435m33.507s
   sys	4m24.823s
