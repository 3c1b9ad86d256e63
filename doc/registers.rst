Registers
=========

Both dies have a register bus of 32-bit words with a byte-wide word address
(``register_address``), a one-cycle write strobe and read data one cycle after
the address. Reserved addresses read 0 and ignore writes. Access is RW (read
and write), RO (read only) or WO (write only, reads 0). Reset values are given
in hexadecimal unless stated.

Patterns
--------

Both patterns are sent in the bit order of the serial stream, bit 0 of a word
first, and come from a Fibonacci register that restarts from all ones at every
write of ``MODE``.

======== ============== =================================== ==============================================
pattern  polynomial     recurrence                          polarity
======== ============== =================================== ==============================================
PRBS7    x^7 + x^6 + 1  b[n] = b[n-7] xor b[n-6]            register output, not inverted; from all ones
                                                            it starts 0000001000001100
PRBS15   x^15 + x^14 +1 b[n] = b[n-15] xor b[n-14]          register output, not inverted, which is the
                                                            bitwise inverse of the ITU-T O.150 2^15-1
                                                            pattern (sent inverted there)
======== ============== =================================== ==============================================

The receive checker predicts each bit from the bits received before it, so it
needs no lock and counts every bit of an inverted pattern as an error. Lane
``l`` of the transmitter sends the pattern delayed by ``l`` words, so
neighbouring lanes carry different phases of it.

sikir_tx (core die)
-------------------

======= ============ ====== ============ =====================================================
address name         access reset        fields
======= ============ ====== ============ =====================================================
00      IDENTITY     RO     53495401
01      MODE         RW     0            [2:0] 0 idle (every ``driver_enable`` low, forwarded
                                         clock running), 1 PRBS7, 2 PRBS15, 3 alignment word,
                                         4 traffic
02      LANE_ENABLE  RW     FFFF         [15:0] ``driver_enable`` of each lane outside idle
03      DRIVE_CODE   RW     3            [1:0] ``code1 code0`` of every tx_driver
04      PERIOD       RW     10000        [31:0] words from one start word to the next
                                         (65536, 2^16)
05      WINDOW       RW     0864         [7:0] PRBS7 words of a re-centring window (64),
                                         [15:8] alignment words before the start word (8)
06      WINDOWS      RO     0            [31:0] re-centring windows sent
07      WORDS        RO     0B37F4C8     [15:0] alignment word, [31:16] start word
08-FF   reserved
======= ============ ====== ============ =====================================================

sikir_rx (retimer die)
----------------------

======= ============ ====== ============ =====================================================
address name         access reset        fields
======= ============ ====== ============ =====================================================
00      IDENTITY     RO     53495201
01      CONTROL      WO                  [0] train, [1] PRBS check from traffic, [2] back to
                                         traffic, [3] abort to idle, [4] margin scan from
                                         traffic (each bit a strobe)
02      LINK_MODE    RW     0            [2:0] the transmit ``MODE`` that software has set
03      STATUS       RO     0            [3:0] step (table below), [6:4] transmit mode the step
                                         needs, [7] trained, [8] link not idle (data seen during
                                         an offset search), [9] training failed, [10] FIFO over- or
                                         underflow in traffic, [31:16] time-out of step 0 to 15
                                         (bit 16 + step)
04      LANE_ENABLE  RW     FFFF         [15:0] lanes that train
05      LANES        RO     0            [15:0] failed lanes, [31:16] lanes in traffic
06      TIMEOUT      RW     20000        [23:0] words (100 MHz cycles, 2^17 at reset) allowed
                                         for a lane while the engine serves it, and for a
                                         step that waits for software or for all lanes
07      CAL          RW     08080808     [7:0] settle words at each coarse or trim code (8),
                                         [15:8] words counted (8, 64 decisions a slicer),
                                         [21:16] codes near 50% that mean data on the coils (8),
                                         [29:24] most codes allowed between the 10% and 90%
                                         codes of a trim search (8)
08      SWEEP        RW     03032008     [7:0] settle words at each deskew code (8), [15:8]
                                         words counted (32, 512 bits), [19:16] width tolerance
                                         of equal runs (3 codes), [30:24] narrowest run (3)
09      PERIOD       RW     10000        [31:0] words from one start word to the next
0A      WINDOW       RW     10080840     [7:0] PRBS7 words (64), [15:8] alignment words (8),
                                         [23:16] settle words before a probe (8), [28:24] words
                                         counted at each probe (16, 1 to 31, 0 taken as 1)
0B      TRACK        RW     030403       [7:0] error difference that moves a code (3), [14:8]
                                         codes from either end that trigger a jump (4),
                                         [23:16] retries of a trim search with data seen (3)
0C      CHECK        RW     0            [0] check PRBS15 (else PRBS7) in check mode
0D      RETRY        RW     100100       [15:0] words between trim retries (256), [23:16]
                                         settle words after a mode change (16)
0E-3F   reserved
40+4l   LANE_STATUS  RO     40           lane ``l``: [6:0] deskew code, [7] in traffic, [8] not
                                         idle, [9] trim A at the end of its range, [10] trim B at
                                         the end of its range, [11] sweep found no eye, [12] no
                                         whole inverted eye, [13] time-out while served or
                                         aligning, [14] start word missed (the lane waits
                                         for the next alignment words), [15] failed (a flag of 9 to 11 or
                                         13, or the coarse flag), [19:16] word offset,
                                         [25:20] trim A, [31:26] trim B (sign and magnitude)
41+4l   LANE_EYE     RO     40           [6:0] trained centre, [14:8] low edge, [22:16] high
                                         edge (error-free codes at training), [30:24] codes from
                                         the centre to the nearest inverted eye
42+4l   LANE_TRACK   RO     0            [15:0] windows the die has opened (one count for
                                         every lane), [19:16] jumps of one UI of codes
                                         (saturating at 15)
43+4l   LANE_ERRORS  RO     0            [15:0] errors in check mode (saturating at 65535)
80      SCAN_CONTROL WO                  [0] next row (software has read the row), [1] stop
                                         the scan (each bit a strobe)
81      SCAN_SETUP   RW     08182800     [3:0] lane, [13:8] first offset, [21:16] last offset
                                         (both 6-bit two's complement, -31..31), [28:24]
                                         offset step (1..31, 0 taken as 1); -24 to +24 by 8
82      SCAN_ROW     RO     0            [5:0] the row's offset (two's complement), [11:6]
                                         trim A applied, [17:12] trim B applied (sign and
                                         magnitude), [18] clipped (either sum saturated),
                                         [19] closed (no error-free code), [20] row ready,
                                         [21] scan running, [22] scan done
83      SCAN_EDGES   RO     0            [6:0] low edge (first error-free code of the run),
                                         [14:8] high edge (last), [22:16] trained code of the
                                         lane, [30:24] width of the run (127 for all 128)
84-BF   reserved
C0+l    LANE_BITS    RO     0            [31:0] bits checked in check mode since the lane's
                                         checker was seeded, 0 before (stops at 2^32 - 16)
D0+l    LANE_COARSE  RO     0            [4:0] coarse code of the lane's preamplifier (sign and
                                         magnitude, ``coarse4..coarse0``), [8] coarse search at
                                         the end of its range
E0-FF   reserved
======= ============ ====== ============ =====================================================

The steps of ``STATUS`` are 0 idle, 1 wait for idle, 2 offset search, 3 pause
before a retry, 4 wait for PRBS7, 5 deskew sweep, 6 wait for the alignment word,
7 word alignment, 8 wait for idle, 9 offset search again at the trained phase,
10 wait for the start word, 11 traffic, 12 PRBS check, 13 failed and 14 margin
scan (the transmitter sends PRBS7).

Steps 2, 5 and 9 are the engine's: it serves one lane at a time, and a lane that
runs past ``TIMEOUT`` while served is flagged (``LANE_STATUS`` [13]) and fails.
Steps 1, 4, 6, 7, 8 and 10 end at ``TIMEOUT`` after the step began; in step 7
the lanes not yet aligned are flagged and fail, in step 10 the lanes not yet in
traffic fail, and training goes on while a lane is left. The other steps have no
time-out.

A margin scan row is kept until software writes ``SCAN_CONTROL`` [0]; the rows
run from the first offset by the step while the offset is at most the last.
The row's run is the error-free run holding the lane's trained code, else the
nearest one.

Training finds the coarse and trim codes, and no register sets them.

Check mode counts words once for the die, from the first word after the first
lane's checker is seeded (four error-free words in a row). Each lane keeps how
many of those words came before its own seed, up to 1023, and ``LANE_BITS``
reads the die's count less that, times 16. A lane seeded more than 1023 words
after the first reads up to 16 bits a word too many for the words beyond that.
