Least NPN VCE, attempt 3: the cascode-base followers alone
==========================================================

Row npn_vce_least asks for 0.25 V across every loop and cascode NPN of the trimmed part. With the
Z mirror as it stood (3u/2u input, 16u/1u shift, 4u mirror switch), the trimmed part at slow_cold
and 2.3 V gave 0.2180 V at -40 C (the pull-up pair) and 0.2081 V at 95 C (the cascode), bench
``trim`` on the schematic (``signoff sim signoff/argon_tone.toml trim --corner slow_cold --samples 0
--at vdd=2.3 --schematic``). This attempt keeps the Z mirror and moves only the split of the room
between the pull-up pair and its cascode.

Where the follower from the mirror gate sets the cascode base, which it does at ss at every
temperature, the cascode's VCE is the shift's VSG plus the cascode's VBE less that follower's VSG
and the mirror switch's drop. From -40 to 95 C at ss these move by -0.113, -0.153, +0.042 and
+0.027 V (the scratch deck below), so the cascode loses 0.335 V, while the room that both NPNs
share falls from 0.761 to 0.458 V (bench ``trim``). At ss, 95 C and 2.3 V the Z-mirror input takes
0.720 V, the mirror switch 0.040 V, and X sits at 1.082 V; the 0.458 V left cannot give two NPNs
0.25 V each, whatever sets the base.

Operating points of ``cccii`` alone, schematic, with I0 and VREF taken from the trimmed part at each
condition (a scratch deck outside the project; its figures agree with bench ``trim`` within 4 mV),
2.3 V:

.. list-table::
   :header-rows: 1

   * - Follower from the mirror gate
     - Pull-up pair, ss, -40 C (V)
     - Pull-up pair, ss, 95 C (V)
     - Cascode, ss, 95 C (V)
   * - 1u/1.5u
     - 0.261
     - 0.328
     - 0.133
   * - 2u/1.5u (as built)
     - 0.219
     - 0.251
     - 0.210
   * - 3u/1.5u
     - 0.196
     - 0.209
     - 0.252
   * - 4u/1.5u
     - 0.180
     - 0.182
     - 0.279
   * - 8u/1.5u
     - 0.146
     - 0.127
     - 0.335

A 12u mirror switch in place of the 4u adds 26 mV to the room at ss and 95 C and, with the 2u/1.5u
follower, gives 0.219 V (pair, -40 C) and 0.236 V (cascode, 95 C).

No split meets the row: the pair at -40 C and the cascode at 95 C move in opposite directions with
the follower's size, and at 95 C their sum is fixed by the Z-mirror input. The room must come from
the mirror input, which attempts 1 and 2 take on.
