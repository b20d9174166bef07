// kniq_pkg: every constant of KNIQ's logic, in one place.
//
// The schedule's windows, waits, steps, dead bands and lock counts, the register map and the
// entries of the pump-current table live here and only here. The modules take them as
// parameter defaults (kniq_ctrl passes them down), so that an image for a short closed-loop run can
// override them at build time without a copy of the RTL. model/kniq/rtlparams.py parses this file
// (and the table include) for model/kniq/logic.py, the cycle-accurate Python mirror of kniq_ctrl.
//
// Format that rtlparams.py reads: one `localparam int unsigned Name = value;` (or `int`, `bit`)
// a line, value a decimal integer, an expression of earlier names with + - * / and parentheses, or
// a sized literal (4'd3, 1'b0, 5'h10). Keep to it.
//
// Units: cycles of CKL (the logic clock, the input divided by 8: 4 ns at 2 GHz, 2 ns at 4 GHz).
// The cold-start budget that these numbers give is in kniq_seq's header.
package kniq_pkg;

  // ---- Code widths -----------------------------------------------------------------------------
  localparam int unsigned BandBits = 4;   // band code B[3:0]; a larger code is a slower line
  localparam int unsigned IcpBits  = 4;   // pump current code ICP[3:0], Icp = (1 + code) * I_step
  localparam int unsigned RateBits = 2;   // rate field of the pump-current table (see below)

  // ---- Register port ---------------------------------------------------------------------------
  localparam int unsigned RegAddrBits = 6;   // the map below reaches address 43
  localparam int unsigned RegDataBits = 8;

  // ---- Sequencer (kniq_seq) --------------------------------------------------------------------
  // Cycles with EN high and PRESET high before the band search: the bias settles and VCTRL is
  // driven to VMID (3.3 ns at tt from 0.05 V, the pump bench).
  localparam int unsigned BiasWaitCycles = 8;

  // ---- Early synchronizer (kniq_ctrl) ----------------------------------------------------------
  // EARLY comes from a flip-flop clocked by REF; two flip-flops on CKL resynchronise it. Its
  // latency is counted in the settle times below.
  localparam int unsigned EarlySyncStages = 2;

  // ---- Band search (kniq_bandsearch) -----------------------------------------------------------
  // A trial: the band code is set, VCTRL held at VMID by PRESET, BandSettleCycles of wait (the
  // line's new delay, the EARLY flip-flops and the synchronizers), then one PFD's EARLY and the
  // changes of FBACT (the line's activity, FB / 16) counted over BandWindowCycles. EARLY in more
  // than half of the window and FBACT changing in more than half of it: the line is too fast at
  // VMID for that PFD's balance; a line that passes no clock (FBACT still) reads late. Two
  // searches, the first on the rising PFD's EARLY (balance at (1 - duty) x period), the second
  // on the falling PFD's (duty x period); each brackets the crossing from the fast end with
  // trials at bands 1, 3, 7, 15, finds the largest band still early by a binary search inside
  // the bracket and confirms it with one trial; the result is the mean of the two bands rounded
  // up, which aims at half a period (kniq_bandsearch's header says where that holds). A mean outside bands 0 to 15 is flagged (STATUS.edge); the lock
  // is tried at the end band all the same, and a loop that cannot lock there fails the
  // calibration through its corrections (kniq_seq). At most 4 * BandBits trials.
  localparam int unsigned BandSettleCycles = 3;
  localparam int unsigned BandWindowCycles = 8;

  // ---- Lock detection (kniq_lockdet) -----------------------------------------------------------
  // After PRESET is released, EARLY is counted over windows of LockWindowCycles. A window is quiet
  // when its count differs from the previous window's by at most LockDeadBand (the loop has
  // stopped slewing: its time constant is about one CKL cycle). Lock after LockQuietWindows quiet
  // windows in a row; no lock within LockTimeoutWindows windows is a failed calibration. In lock,
  // the count of the window that declared lock is the reference: LolWindows windows in a row
  // whose counts differ from it by more than LolDeadBand are a loss of lock.
  localparam int unsigned LockWindowCycles   = 8;
  localparam int unsigned LockDeadBand       = 2;
  localparam int unsigned LockQuietWindows   = 3;
  localparam int unsigned LockTimeoutWindows = 32;
  localparam int unsigned LolDeadBand        = 3;
  localparam int unsigned LolWindows         = 2;

  // ---- Per-phase trim (kniq_trim; model/kniq/logic.py's TrimPP is its cycle-accurate mirror) ----
  // Four detector slices on one SEL[1:0], one comparator bit each (DET[3:0]); slice k compares
  // PHk with its own complement (SEL 0, and SEL 1 its chop) and reads the rising spacing
  // PHk -> PHk+1 through an XOR (SEL 2, and SEL 3 its chop; slice 3 reads PH270 -> PH0). A duty
  // code a phase (TrimDutyBits, offset binary, a larger code a longer high time) and a shift code
  // a phase (TrimShiftBits, a larger code both edges earlier). Each loop is a chopped two-point
  // search: a successive-approximation search in each chop state (duty: SEL 0 and SEL 1;
  // spacing: SEL 2 and SEL 3) from its start (the middle code unless kniq_trim's start
  // parameters say otherwise), first step TrimDutyStepInit or TrimShiftStepInit, halving at
  // every decision down to one LSB; the code applied in a loop's own slot is that state's search,
  // in every other slot and once settled the mean of the two, their sum halved and rounded half
  // to even (an offset that keeps its sign in both chop states cancels in it). Four spacing
  // loops, one a slice; a loop's value is the code step from one phase to the next. The four
  // steps of the shift codes sum to zero round the ring: in a spacing slot one spacing takes the
  // remainder (configuration A: spacing 3, loops 0 to 2 decide; B: spacing 1, loop 3 decides),
  // and elsewhere the means' closure error E is spread over the four spacings (phase k at
  // sum(m_0 .. m_k-1) - k E / 4, rounded half to even); the four codes centred together on the
  // middle code. Slots of a wait (TrimWaitRate<r> cycles at RATE r: the slices settle in about
  // 8 ns, so at the highest input of each RATE band the wait, counted from the codes' change, is
  // 8 ns or more) and TrimMeasCycles of counting each DET bit; a count within TrimDeadBand of
  // half the window moves nothing (with 2 cycles and a dead band of 0: two ones or two zeros
  // decide, one of each is a dead-band decision). A SEL 0 slot after the spacing slots waits two
  // cycles more (the shift codes' two register stages take the SEL 3 decision into the spread
  // means two cycles late). SEL 0 and
  // 1 alone until every duty search's step is TrimShiftStartStep or less, then rounds of SEL 0,
  // 1, 2 and 3 in A, 2 and 3 in B. Settled when every search has made TrimSettleDecisions calm
  // decisions in a row (a dead-band decision, or a reversal at one LSB), the codes then frozen
  // at the means and SEL held at TrimRestSel (no slot-rate switching of the slices' inputs once
  // settled); saturated (cal_fail; sticky, the schedule stopped) when a search has been cut
  // short by its range TrimSatDecisions decisions in a row, or a spacing chop state's decisions
  // in one configuration (after its successive approximation) were taken on codes clipped to the
  // shift DAC's range as many decisions in a row, or the spacing means' codes are clipped as many
  // rounds in a row; no settling while such a clip stands.
  // TrimRestSel 1: with the phase-load dummies of kniq_qdet_pp, SEL 0 and 1 leave the least
  // high-time error at rest (0.003 to 0.005 ps against up to 0.011 ps in SEL 2 or 3; bench det_pp
  // --part loads at tt, ss, ff, transistors, commit 0270c22's cell), and SEL 1 is the one of
  // the two that puts no phase on a pair gate (design note "Per-phase detector: the phases'
  // loads changed with SEL").
  // The waits by RATE, the 2-cycle count and the one calm decision shorten the trim for the cold
  // start (design note "Per-phase trim: a fourth spacing loop and rounded means").
  localparam int unsigned TrimDutyBits        = 9;
  localparam int unsigned TrimShiftBits       = 7;
  localparam int unsigned TrimWaitRate0       = 3;   // RATE 0, 2.0 to 2.5 GHz: 9.6 ns at 2.5 GHz
  localparam int unsigned TrimWaitRate1       = 3;   // RATE 1, 2.5 to 3.0 GHz: 8.0 ns at 3.0 GHz
  localparam int unsigned TrimWaitRate2       = 4;   // RATE 2, 3.0 to 3.5 GHz: 9.1 ns at 3.5 GHz
  localparam int unsigned TrimWaitRate3       = 4;   // RATE 3, 3.5 to 4.0 GHz: 8.0 ns at 4.0 GHz
  localparam int unsigned TrimMeasCycles      = 2;
  localparam int unsigned TrimDutyStepInit    = 128; // 2 ** (TrimDutyBits - 2)
  localparam int unsigned TrimShiftStepInit   = 32;  // 2 ** (TrimShiftBits - 2)
  localparam int unsigned TrimDeadBand        = 0;
  localparam int unsigned TrimSettleDecisions = 1;
  localparam int unsigned TrimSatDecisions    = 2;
  localparam int unsigned TrimShiftStartStep  = 4;
  localparam bit          TrimDutyInvert      = 1'b0;
  localparam bit          TrimShiftInvert     = 1'b0;
  localparam int unsigned TrimRestSel         = 1;

  // ---- Retries (kniq_seq) ----------------------------------------------------------------------
  // A calibration whose trim saturates (a false lock: a line not at half a period, which no shift
  // code trims, runs a spacing search to the end of its range) searches again this many times
  // before it fails.
  localparam int unsigned CalRetries = 1;

  // ---- Parked codes (after a failed calibration) -----------------------------------------------
  // Band and pump current at these codes, PRESET high (VCTRL at VMID), every duty code and every
  // shift code at its middle (kniq_ctrl: the trim's own reset codes), SEL at TrimRestSel (the
  // slices' inputs at rest, as once the trim has settled), EN kept high (the bias stays on).
  localparam int unsigned ParkBand = 8;
  localparam int unsigned ParkIcp  = 0;

  // ---- Register map (kniq_regs' header and the datasheet give the fields) ----------------------
  // A duty code (TrimDutyBits = 9) takes two addresses: its low byte (bits 7:0) at the even one,
  // its bit 8 at the odd one. A bypass duty code commits at the write of its high byte: write the
  // low byte first (it waits in its own staging register), then the high byte.
  localparam int unsigned AddrCtrl       = 0;   // rw  [1:0] mode, [2] run
  localparam int unsigned AddrRate       = 1;   // rw  [1:0] rate
  localparam int unsigned AddrStatus     = 2;   // ro  [0] lock [1] lol [2] done [3] cal_fail
                                                //     [4] err [5] edge
  localparam int unsigned AddrClear      = 3;   // wo  [0] clears err, [1] clears lol, [2] restarts,
                                                //     [3] clears TRIM_STATUS's saturation record
  localparam int unsigned AddrBypBand    = 4;   // rw  [3:0] band code in bypass
  localparam int unsigned AddrBypIcp     = 5;   // rw  [3:0] pump code in bypass
  localparam int unsigned AddrBypSel     = 6;   // rw  [1:0] SEL in bypass
  localparam int unsigned AddrBand       = 7;   // ro  band code at the outputs
  localparam int unsigned AddrIcp        = 8;   // ro  pump code at the outputs
  localparam int unsigned AddrTblIdx     = 9;   // rw  [5:0] table index {rate, band}
  localparam int unsigned AddrTblData    = 10;  // ro  [3:0] table entry at the index (fixed)
  localparam int unsigned AddrState      = 11;  // ro  [2:0] sequencer state
  localparam int unsigned AddrTrimStatus = 12;  // ro  [0] settled [1] sat (sticky) [3:2] sat_rule
  localparam int unsigned AddrDet        = 13;  // ro  [3:0] DET[3:0] as the logic sees it
  localparam int unsigned AddrSel        = 14;  // ro  [1:0] SEL at the outputs
  localparam int unsigned AddrBypDu      = 16;  // rw  16 + 2k: DUk's low byte in bypass,
                                                //     17 + 2k: [0] DUk's bit 8 (commits), k = 0..3
  localparam int unsigned AddrBypSh      = 24;  // rw  24 + k: [6:0] SHk in bypass
  localparam int unsigned AddrDu         = 32;  // ro  32 + 2k: DUk's low byte at the outputs,
                                                //     33 + 2k: [0] its bit 8
  localparam int unsigned AddrSh         = 40;  // ro  40 + k: SHk at the outputs

  localparam int unsigned ModeNormal = 0;
  localparam int unsigned ModeHold   = 1;
  localparam int unsigned ModeBypass = 2;

  localparam int unsigned RateReset = 3;     // 3.5 to 4.0 GHz

  // ---- Pump-current table ----------------------------------------------------------------------
  // Rate field: 0 = 2.0 to 2.5 GHz, 1 = 2.5 to 3.0 GHz, 2 = 3.0 to 3.5 GHz, 3 = 3.5 to 4.0 GHz.
  // Entry {rate, band} is the ICP code. The table is fixed in the RTL (kniq_regs looks it up; no
  // register holds it): its codes come from kniq_icp_table.svh (generated: its first lines name
  // its generator), which defines IcpTableRate0..IcpTableRate3, each 16 ICP codes of 4 bits,
  // band 15 first (most significant) and band 0 last. Entry {rate, band} = i lies at bits
  // [4i +: 4] of IcpTable.
`include "kniq_icp_table.svh"
  localparam logic [4*16*4-1:0] IcpTable = {IcpTableRate3, IcpTableRate2, IcpTableRate1,
                                            IcpTableRate0};

  // ---- Sequencer states (read back at AddrState) -----------------------------------------------
  typedef enum logic [2:0] {
    SeqIdle   = 3'd0,
    SeqBias   = 3'd1,
    SeqSearch = 3'd2,
    SeqLock   = 3'd3,
    SeqCorr   = 3'd4,
    SeqDone   = 3'd5,
    SeqPark   = 3'd6
  } seq_state_e;

endpackage
