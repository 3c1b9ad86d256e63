Logic
=====

The logic is two SystemVerilog tops: ``sikir_tx`` on the core die and
``sikir_rx`` on the retimer die, each with a 100 MHz logic clock and a register
bus (see Registers). Software drives training through both register blocks, and
the receive sequencer says in ``STATUS`` which transmit mode each step needs.
Each receive lane keeps what traffic needs: its deserialiser and FIFO, word
alignment, a PRBS checker, its codes, stored eye edges and status, and its
re-centring steps. One training engine, shared by all lanes and stepped from lane
to lane, runs the offset search, the deskew sweep and the margin scan, and in
traffic works out each lane's probe codes and jumps. A lane that fails drops out
and the others train on.

Data path
---------

The transmitter makes one 16-bit word a lane every 100 MHz cycle and sends it
as two bytes at 200 MHz into the serialiser tree's ``d7..d0``. The tree sends
``d0`` first, and bit 0 of a word is the first bit in time. The 200 MHz clock
comes from the same source as the 100 MHz clock, and a toggle that changes
with every new word tells the 200 MHz side which byte to send.

At the receiver, rx_demux delivers an 8-bit word ``q7..q0`` (``q0`` first) on a
200 MHz clock divided from the lane's forwarded clock. Integrator A's decisions
land on the even bits and B's on the odd bits, whatever state the dividers
start in. Pairs of bytes form 16-bit words that cross into the retimer's own
100 MHz clock through a four-word FIFO with Gray-coded pointers and two-flop
synchronisers. We treat the two clocks as mesochronous: the retimer's logic
clock has the forwarded clock's frequency with an unknown phase that drifts
with supply and temperature. The word clock also moves with the lane's deskew
code, by the line's delay per code (127 codes span 0.9 ns at ff, 1.4 ns at tt
and 2.3 ns at ss in the model tables). One word is written and one read every
10 ns, so a word's time in the FIFO stays fixed until the word clock moves. Each
side sees the other's pointer two of its own edges late: the reader takes a word
while the writes it sees are not behind its reads, which holds while a word
stays longer than 10 ns, and the writer writes while it sees four words or fewer
(its view is one word more than it holds after the read made meanwhile), which
holds while a word stays less than 40 ns. Reading starts at 20 to 30 ns, which
leaves 10 to 20 ns of room either way:

=================== ===========================================================
event               FIFO
=================== ===========================================================
start of reading    the reader sees its first word, written one to two of its
                    edges before, and reads it at its next edge: three words
                    before each read and two after it, half full; the writer
                    sees three of its four
traffic             one word read every cycle
overflow            the writer sees five words and drops words until it sees
                    three, holding its overflow level meanwhile (two words or
                    more, so the logic clock's two flops see it)
underflow           the reader sees fewer writes than reads, stops and holds its
                    underflow level until it starts again as at reset
=================== ===========================================================

Either level during traffic sets the FIFO bit of ``STATUS``. A retimer clock of
a different frequency would need rate matching, which this slice does not have.

Training
--------

Training runs in this order. The engine serves one lane at a time in steps 1,
2 and 5: it takes that lane's words, drives its codes and writes the results
into the lane's registers, then moves to the next enabled lane. A lane's
time-out (``TIMEOUT`` words) counts only while the engine serves it; a lane that
runs out is flagged, drops out, and the engine moves on, so these steps have no
time-out of their own. Steps that wait for software (the mode changes) or for
all lanes at once (word alignment, the start word) end at ``TIMEOUT`` after the
step began; the step timer restarts at every step. Retry pauses, traffic,
checks, scans and the fail step have no time-out.

1. Both dies idle: every ``driver_enable`` low while the forwarded clock runs.
   For each lane in turn the engine first searches the preamplifier's coarse
   code from -15 to +15 with both trims at 0. After 8 words for the new code
   to reach the lane word it counts ones in 64 decisions of each StrongARM
   (even bits for A, odd bits for B), and files the code by the ones of both
   together. At that coarse code it then searches each trim code from -31 to
   +31, each StrongARM on its own bits. A positive code lowers the held value, so ones fall as the search
   climbs, and each search sets its code midway between the last code with 90%
   ones or more and the first with 10% or fewer. When the middle falls between
   two codes, both are counted again and the one whose count is nearer half is
   kept (the lower on an exact tie). For example, with the last 90% code at -3
   and the first 10% code at 0, codes -2 and -1 are counted once more, and -1
   is kept if it reads 28 ones of 64 where -2 reads 50. With 2 mV of noise,
   trim steps of 1 to 6 mV and coarse steps of 6 to 9 mV, zero to a few codes
   lie between the 10% and 90% codes. Eight codes or more between 25% and 75%
   ones (in either StrongARM, for the coarse search) mean that data is still on
   the coils: ``STATUS`` shows link not idle and the search is retried after a
   pause. The same holds for a trim search whose 10% and 90% codes lie more
   than 8 codes apart, but not for the coarse search, whose step is spread by
   the difference of the two StrongARMs' own offsets. A search that sees no
   step flags the lane (coarse) or that StrongARM (trim), and the lane fails.
   One count path takes the coarse search, then trim A on the even bits, then
   trim B on the odd bits with trim A kept, which costs about 32,000 words of
   training more than searching both trims from the same words.
   Data seen on a lane stops the pass, and the whole pass is retried.
2. The transmitter sends PRBS7. The engine visits all 128 deskew codes of each
   lane in turn without holding a lock, 16 lanes of 128 codes at 41 words,
   83,968 words (0.84 ms) at the register defaults. At each code it waits 8 words, takes one word as the seed of
   the self-synchronising checker and counts errors and ones over 512 bits. A
   code passes with no error, a non-zero seed and at least 3/8 ones, so a stuck
   lane never passes. A code where nearly every bit is in error, with between
   3/8 and 5/8 ones, lies in an inverted eye (a constant stream errs on every
   bit too, so the share of ones keeps an offset-bound lane from faking one).
3. Runs of passing codes are found as the codes go by, with no stored map: the
   engine keeps the current run and the best one. Of the runs within 3 codes of
   the widest seen so far it keeps the one with the most codes left on both
   sides (the first on a tie); a new widest run drops a best that falls out of
   tolerance. A run passed over is not recalled, so where a narrow run with
   much room beat a wider one and a still wider run comes later, only the
   latest is left, where a choice over all runs would take the middle one (for
   runs 30..39, 96..107 and 109..122 it takes 109..122, not 96..107). The lane
   sets the middle of the run kept, stores its two edges as distances from the
   centre, and the codes from the centre to the nearest whole inverted eye
   (the last one below the run or the first above it, the same distance as
   over all runs).
4. The transmitter sends the alignment word ``F4C8``, whose 16 rotations all
   differ. Each lane takes the bit offset (0 to 15) at which it sees that word
   three times running, which fixes both the byte pairing and the bit order.
5. Both dies idle again, and the offset search (coarse, then trims) is repeated
   at the trained phase, because the clock coil's offset on its two neighbours
   depends on the phase.
6. The receiver waits for the start word ``0B37``, and the transmitter sends
   eight alignment words, the start word and then payload. The receiver takes
   the start word only after it has aligned on the alignment words since the
   start command, because the idle decisions before them are random bits; this
   holds in training, after a check and after a scan. A lane that misses the
   start word sets its ``lost`` bit and waits for the next alignment words,
   those of the next window at the latest. The reset ``TIMEOUT`` (2^17 words)
   is longer than one window period plus a window.

Margin scan
-----------

From traffic, ``CONTROL`` [4] starts a scan of the lane in ``SCAN_SETUP``.
Every lane stops tracking and the sequencer asks for PRBS7 (step 14). The engine
then sweeps that lane's deskew code 0..127 against a signed offset added to both
of its trims, one offset row at a time from the first offset to the last,
with the sweep's settle and count (``SWEEP``). A sum beyond +-31 saturates and
marks the row clipped. Of the row's error-free runs it keeps the one holding
the trained code, else the nearest one (the first on a tie), and hands the row
out in ``SCAN_ROW`` and ``SCAN_EDGES``; it waits for ``SCAN_CONTROL`` [0]
before the next row. A row with no error-free code reports closed and fails
nothing. After the last row, or ``SCAN_CONTROL`` [1], the trained codes are
restored and every lane re-aligns and waits for the start word, as after a
check; the sequencer asks for traffic.

Re-centring
-----------

Both dies count words from the start word, and after ``PERIOD`` words (2^16 by
default, 2^9 in the logic bench) less the window they open a re-centring window.
The receiver has one window timer for the die. The lanes take the same start word
within a word or two of each other, so the first lane that takes it restarts the
timer, and each lane keeps how many words later it took it (0 to 3) and opens its
window that many words after the die's.
The transmitter sends 64 words of PRBS7, eight alignment words and the start
word. Its PRBS7 generator runs through traffic as well, so each lane's copy,
delayed by ``l`` words, is PRBS7 from the window's first word. In the window each lane moves its stored edges with its current code,
counts errors over 256 bits one code inside each, and steps one code toward the
edge with fewer errors when the counts differ by more than 3 (one bit error is
three checker errors). The edges were measured in the sweep, before the offset
search at the trained phase moved the trims, and beside the clock coil that move
shifts an edge by a code, so a probe at the edge itself would read errors where
the eye has not moved. When an edge comes within 4
codes of the end the lane has been stepping toward, the lane jumps by twice the
true-to-inverted spacing, one UI of codes, into the next eye of the same sign,
as long as the new code stays in range. An edge beyond the range is probed at
the end code. Jumping only in the direction of travel matters at ff, where the
range holds less than one UI plus an eye, because there a lane that has jumped
would otherwise sit near the other end and jump straight back. The lane then
aligns again on the alignment words, because a code step can slip the divider
by a bit, and resumes payload after the start word. After the alignment words
only the start word may follow: a lane that reads another word at its offset, or
has not taken the start word three words after the first lane took it, sets its
``lost`` bit and waits for the next window's alignment words.

The engine visits every lane in turn, one a cycle, and keeps in the lane its two
probe codes (each stored edge moved with the current code, one code inside it,
held to the range) and whether its next window ends in a jump, and to which
code. A lane's code,
edges and direction change only when it steps, at the end of a window, so the
values it holds are at most 16 cycles old when the next window opens a
``PERIOD`` later. The die times the window's steps (settle, seed and count at
each probe, then the step) once, and each lane takes them as many cycles later
as it took the start word after the first lane. The lane itself only sums the two
probes' error counts and steps one code, or takes the jump, straight after the
second probe, as before. The die's timer also marks the start word late 8 words
after it is due, so that a lane still waiting sets its ``lost`` bit even when
every lane has missed it.
At the register defaults (and in the logic bench, which changes only
``PERIOD``) the second probe ends 50 words into the window (twice 8 settle
words, a seed word and 16 counted words), 14 words before the alignment words.

Ports
-----

``sikir_tx``

================= ========= ======= ==================================================
port              direction width   function
================= ========= ======= ==================================================
clock             input     1       100 MHz logic clock
clock_serial      input     1       200 MHz serialiser clock, from the same source
reset_n           input     1       asynchronous reset, active low
register_*        in/out            register bus (write, address, write data, read data)
payload           input     16 x 16 one word a lane, taken in a cycle with payload_ready
payload_ready     output    1       high in traffic outside re-centring windows
serial_data       output    16 x 8  ``d7..d0`` of each lane's ser_tree, ``d0`` sent first
driver_enable     output    16      tx_driver ``en`` of each lane, low in idle
driver_code       output    16 x 2  tx_driver ``code1 code0``
window_open       output    1       a re-centring window is being sent
================= ========= ======= ==================================================

``sikir_rx``

================= ========= ======= ==================================================
port              direction width   function
================= ========= ======= ==================================================
clock             input     1       100 MHz logic clock of the retimer
reset_n           input     1       asynchronous reset, active low
register_*        in/out            register bus
demux_clock       input     16      each lane's 200 MHz word clock from rx_demux
demux_word        input     16 x 8  each lane's ``q7..q0``, ``q0`` first
deskew_code       output    16 x 7  deskew_line ``code[6:0]``
trim_a, trim_b    output    16 x 6  StrongARM trims, sign and magnitude
coarse            output    16 x 5  rx_preamp ``coarse4..coarse0``, sign and magnitude
payload           output    16 x 16 aligned payload words
payload_valid     output    16      a payload word this cycle
trained           output    1       training has finished and traffic runs
================= ========= ======= ==================================================

Verification
------------

``python3 -m sikir.logic`` converts the committed model tables of every corner
to plain files, builds the bench with Verilator and runs its cases, and prints
``failures = N``. A table without ``coarse_mv`` (the coarse code's offset at the
StrongARM input, codes -15 to +15) stops the bench with an error. Each lane of
the bench computes every decision from the model tables with 2 mV rms of
Gaussian noise (seeded), including idle decisions. Its offset is a part shared
by both StrongARMs (the preamplifier's, 19 mV rms) and a part of each (16.6 mV
rms), drawn with fixed seeds and clipped to 0.8 of the coarse range and 0.6 of
the trim range (``SHARED_OFFSET_MV``, ``SLICER_OFFSET_MV``, ``SHARED_REACH``
and ``SLICER_REACH`` at the top of ``tb/sikir_bench.sv``).

Each lane's word clock into its FIFO is the forwarded clock delayed by the
model's clock-path delay at the lane's deskew code, plus drift, so every code
step of the sweep, the probes and the windows moves it as in silicon (the
sweep's first move, from code 64 to 0, is 0.4 ns at ff, 0.7 ns at tt and 1.1 ns
at ss); a move earlier than 2.4 ns in one period takes more than one edge. The
lane's decisions are made on its own word clock. A rise is simulated 1 ps after
the last other event of the bench before it (those lie at 0, 0.1, 0.8 and 1.3 ns
of every 2.5 ns), so every flop sees the edges in the same order, and the lanes
that rise between the same two events share one time step, deciding in the
order of their own times. The bench prints the CPU time of the build and of
each case on stderr.

The cases are sixteen lanes with drawn skews over a whole UI, drawn offsets and
every starting word offset at each corner, PRBS15 through the trained link,
offsets beyond the ranges (one lane beyond coarse and trim together, one whose
StrongARMs lie further apart than the trims take), shared offsets that only the
coarse code can take (at ss), searches whose middle falls between two codes with
the nearer-half code the lower of them or the upper (the coarse code of two
lanes, and the trims of a third, A kept at its lower code and B at its upper,
with offsets placed from the tables by ``sikir.logic.tie_offsets`` and 512
decisions a StrongARM at each code), data left on during the offset search, a
lane stuck at zero from the start and one stuck from the sweep on, drift of the
clock path from its fast to its slow delay and back while payload flows, the
2^16-word window timer, and margin scans: one lane's offsets -16 to +16 by 8 at
each corner, whose offset-0 row must hold the trained code and match the eye on
the tables without noise (within a fifth of its width or 2 codes), and which
prints each row (``scan CORNER offset O low L high H width W clipped C closed
X``) and the eye centre (``scan_centre CORNER code N offset O``, the deskew
centre of the offset-0 row and the offset of the widest run); a lane whose
trims sit near both ends of their range (rows marked clipped, at tt); and a
weak lane (a fifth of the signal) whose row at offset +31 must report closed
without failing the lane (at tt). After every scan the trained codes must be
back and every lane must carry its payload again. These cases follow:

=============== ===== ==========================================================
case            lanes checks
=============== ===== ==========================================================
windows         16    thirty windows with no drift at PERIOD 2^9: each lane's
                      code changes once at most, payload intact
fifo            16    word clocks spread over one word of the logic clock (ss):
                      no payload word lost and no FIFO bit through training and
                      eight windows; then one lane's word clock runs 4% fast for
                      300 edges (60 ns) and ``STATUS`` shows the FIFO bit
missed_window   1     reset PERIOD and TIMEOUT; the lane misses one window's
                      alignment and start words, shows ``lost``, and is back in
                      traffic with intact payload after the next window
idle_start      16    the transmitter idles 300,000 words while the receiver waits
                      for the start word (about 73 start words at random over the
                      lanes): no lane in traffic before the transmitter sends,
                      then every lane's payload intact
check_return    4     back to traffic after a PRBS15 check while the transmitter
                      sends PRBS15 for 32,768 more words (one period of words,
                      which shows every lane the start word once): no lane in
                      traffic on a PRBS15 word, then every lane's payload intact
tight_timeout   4     TIMEOUT 6,000 words, above the longest step a lane is
                      served (the sweep, 5,248) and far below the whole
                      training: traffic, no time-out bit
missed_first    2     reset settings; lane 0 misses the first start word and
                      starts on the first window's, one PERIOD later; no time-out
largest_sweep   2     SWEEP settle and count at 255 (511 words a code, 65,408 a
                      lane) at the reset TIMEOUT: traffic, no time-out bit
=============== ===== ==========================================================

Training checks each lane's code against the centre of the eye computed from the
same tables without noise, its residual offset after the second offset search
(within the larger of the two trim steps beside the code taken), and the spacing
to the inverted eye.
``python3 -m sikir.logic --reset`` runs the reset test in Icarus and prints
``unknown_outputs = N``.

``python3 benches/synth.py`` (bench ``synth``, ``make synth``) reads each top
from its source list in ``sikir.logic`` (``RX_RTL``, ``TX_RTL``) with Yosys'
slang frontend, flattens it, maps its flops and latches and then its logic onto
the kit's slow library (1.08 V, 125 C) with ``dfflibmap`` and ``abc``, and
counts it with ``stat``. The two tops run side by side, one Yosys thread each,
in ``rx/`` and ``tx/`` of the run folder. It prints ``rx_cells``,
``rx_area_um2``, ``rx_flops`` (the library's ff cells), ``rx_latches`` (its
latch cells and any latch that Yosys left unmapped), ``rx_cpu_s``, the same for
``tx_``, and ``latches``, the larger of the two latch counts. A cell that is not
in the library, a report without a section it needs or a failed Yosys run stops
the bench with an error.

======== ========= ========== ====== ======= ============
top      cells     area (um2) flops  latches Yosys CPU s
======== ========= ========== ====== ======= ============
sikir_rx 33,743    575,743    5,522  0       52
sikir_tx 2,568     69,180     1,088  0       1.7
======== ========= ========== ====== ======= ============

These come from ``python3 benches/synth.py`` on commit 7d67019 (Yosys 0.69,
logic synthesis only, no placement). The rows allow no latch, at most 20,000
cells in sikir_rx and at most 3,000 in sikir_tx; sikir_rx misses its row by a
factor of 1.7. Synthesised alone by hand, a FIFO is 323 cells, a lane 1,272 and
the engine 4,622, so the sixteen FIFOs take about 5,200, the sixteen lanes about
20,400 and the registers, sequencer, window steps and shared counters about
3,600.

The offset search module (``sikir_trim_search``) is also checked by pytest in
Icarus against its Python mirror (``sikir.logic.offset_search`` and
``nearer_half``): 120 searches on noisy counts, single and paired, in both
senses, with live data, ends of range and ties kept at either code
(``tb/trim_search_check.sv``). The run finder (``sikir_run_finder``) is checked
the same way against ``sikir.logic.find_runs`` on 170 maps, random and crafted:
two nearly equal runs in both orders, runs touching code 0 and code 127, no
run, the case where the choice as the codes go by differs from a choice over
all runs, and scan rows with a target code (``tb/run_finder_check.sv``).

The reference lane's hand-off (``python3 -m sikir.logic --reference CORNER``)
gives the deskew, coarse and trim codes that the transistor lane takes.

.. image:: plots/training_tt.png

The plot (``python3 -m sikir.logic --plot``, the logic bench's drift case at tt
on the committed model tables, RTL of commit b45c8e7) shows the deskew
codes of lanes 0, 7 and 12 through the sweep, which the engine runs on one lane
after another, training and the drift case, with the edge probes of every
window left out and the jumps of one UI of codes.
