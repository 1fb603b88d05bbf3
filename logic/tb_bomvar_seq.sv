// ------------------------------------------------------------------------------
// bomvar: the sequencer's self-checking bench (Icarus -g2012), writer of spice/codes.spice
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// failures = N, the last line: failed checks of the outputs against the reference model and
// the monitors below, taken every cycle (bomvar design, 8).
module tb_bomvar_seq;

  // The design's overlap (bomvar design, 8): both enables of a changing segment are high for
  // this many cycles. The DUT is built with its own default, which must equal it.
  localparam int OVERLAP = 3;
  localparam int SLOT = OVERLAP + 1;  // cycles from one make to the next

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // power-up: not yet in reset
  logic       strobe = 1'b0;
  logic [2:0] code = 3'd0;
  logic [2:0] fine = 3'd0;     // the fine setting; the tests that leave it at 0 test the code
  logic [4:0] sig_en, dump_en, fine_en;
  logic       busy, code_err;

  bomvar_seq dut (.*);

  always #5 clk = ~clk;  // 100 MHz

  int failures = 0;
  int shown = 0;
  int checks = 0;
  int cycles = 0;
  int seed = 20240624;  // fixed seed for the random soak

  // ---- expected tables: the bit map (bomvar design, 3), written apart from the RTL ----
  // bit 0 = 8-unit segment, bit 1 = 6, bit 2 = 4, bit 3 = 3, bit 4 = 2, and a fixed 5;
  // code k puts the k largest segments on dump.
  function automatic logic [4:0] exp_sig(input int k);
    case (k)
      0: return 5'b11111;
      1: return 5'b11110;
      2: return 5'b11100;
      3: return 5'b11000;
      4: return 5'b10000;
      default: return 5'b00000;
    endcase
  endfunction

  function automatic logic [4:0] exp_dump(input int k);
    case (k)
      0: return 5'b00000;
      1: return 5'b00001;
      2: return 5'b00011;
      3: return 5'b00111;
      4: return 5'b01111;
      default: return 5'b11111;
    endcase
  endfunction

  // Units on the signal path (bomvar design, 3).
  function automatic int exp_units(input int k);
    case (k)
      0: return 28;
      1: return 20;
      2: return 14;
      3: return 10;
      4: return 7;
      default: return 5;
    endcase
  endfunction

  function automatic int units_on(input logic [4:0] sig);
    return 5 + 8 * sig[0] + 6 * sig[1] + 4 * sig[2] + 3 * sig[3] + 2 * sig[4];
  endfunction

  // The code whose table the enables hold, or -1.
  function automatic int code_of(input logic [4:0] sig, input logic [4:0] dmp);
    for (int k = 0; k < 6; k++) if (sig === exp_sig(k) && dmp === exp_dump(k)) return k;
    return -1;
  endfunction

  // The fine stage's thermometer (bomvar design, 3), written apart from the RTL.
  function automatic logic [4:0] exp_fine(input int f);
    logic [4:0] t;
    for (int k = 0; k < 5; k++) t[k] = (f > k);
    return t;
  endfunction

  function automatic int ones(input logic [4:0] v);
    return v[0] + v[1] + v[2] + v[3] + v[4];
  endfunction

  // Any bit of v at x or z.
  function automatic bit unknown(input logic [16:0] v);
    for (int i = 0; i < 17; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) return 1;
    return 0;
  endfunction

  task automatic fail(input string msg);
    failures++;
    if (shown < 40) $display("FAIL t=%0t %s", $time, msg);
    else if (shown == 40) $display("(further failures counted, not shown)");
    shown++;
  endtask

  // ---- reference model ------------------------------------------------------------
  // A change from a to b is a list of the enables after each of its edges: per step to the
  // next code n, OVERLAP edges with the union of the two codes' enables, then one edge with
  // n's own. busy is high while the list is not used up. A strobe during a change is kept,
  // the last valid one winning, and starts the next change on the edge after the one that
  // ends the current change, if it names another code. The fine setting moves on the edge of
  // a change's first make, on the strobe's edge when only fine changes, and, when the word
  // left pending at a change's end differs from it in fine alone, on the edge after that end,
  // busy high until then.
  logic [4:0] q_sig[$], q_dump[$];
  int         m_code = 5, m_tgt = 5, m_pend = 5;
  int         m_f = 0, m_tgt_f = 0, m_pend_f = 0;
  bit         m_pend_v = 0, m_fine_due = 0, m_finewait = 0;
  logic [4:0] e_fine = 5'b00000;
  logic       m_err = 1'b0;
  int         m_sync = 0;  // edges since rst_n rose; the third is the first that acts
  logic [4:0] e_sig = 5'b00000, e_dump = 5'b11111;
  logic       e_busy = 1'b0, e_err = 1'b0;
  bit         m_known = 0;  // the model holds a state (from the first reset on)

  task automatic schedule(input int a, input int b);
    int n;
    while (a != b) begin
      n = (b > a) ? a + 1 : a - 1;
      for (int i = 0; i < OVERLAP; i++) begin
        q_sig.push_back(exp_sig(a) | exp_sig(n));
        q_dump.push_back(exp_dump(a) | exp_dump(n));
      end
      q_sig.push_back(exp_sig(n));
      q_dump.push_back(exp_dump(n));
      a = n;
    end
  endtask

  task automatic model_reset();
    q_sig.delete();
    q_dump.delete();
    m_code = 5;
    m_tgt = 5;
    m_pend_v = 0;
    m_f = 0;
    m_tgt_f = 0;
    m_fine_due = 0;
    m_finewait = 0;
    e_fine = exp_fine(0);
    m_err = 1'b0;
    m_sync = 0;
    m_known = 1;
    e_sig = exp_sig(5);
    e_dump = exp_dump(5);
    e_busy = 1'b0;
    e_err = 1'b0;
  endtask

  task automatic model_edge(input logic s, input logic [2:0] c, input logic [2:0] f);
    bit ok;
    if (!rst_n) begin
      model_reset();
      return;
    end
    if (m_sync < 2) begin  // the synchroniser still holds reset on this edge
      m_sync++;
      return;
    end
    ok = (c < 3'd6) && (f < 3'd6);
    if (s) m_err = !ok;
    if (m_finewait) begin  // the edge after a change's end, fine alone left pending
      m_finewait = 0;
      if (s && ok && c != m_code) begin
        schedule(m_code, c);
        m_tgt = c;
        m_f = f;
      end else m_f = (s && ok) ? f : m_pend_f;
      e_fine = exp_fine(m_f);
    end else if (q_sig.size() == 0) begin
      if (s && ok) begin
        if (c != m_code) begin
          schedule(m_code, c);
          m_tgt = c;
        end
        m_f = f;
        e_fine = exp_fine(m_f);
      end
    end else if (s && ok) begin
      m_pend = c;
      m_pend_f = f;
      m_pend_v = 1;
    end
    if (q_sig.size() > 0) begin
      e_sig  = q_sig.pop_front();
      e_dump = q_dump.pop_front();
      if (m_fine_due) begin  // the first make of a change taken from a pending word
        m_f = m_tgt_f;
        e_fine = exp_fine(m_f);
        m_fine_due = 0;
      end
      if (q_sig.size() == 0) begin  // this edge ends the change
        m_code = m_tgt;
        if (m_pend_v && m_pend != m_code) begin
          schedule(m_code, m_pend);
          m_tgt = m_pend;
          m_tgt_f = m_pend_f;
          m_fine_due = 1;
        end else if (m_pend_v && m_pend_f != m_f) m_finewait = 1;
        m_pend_v = 0;
      end
    end
    e_busy = (q_sig.size() > 0) || m_finewait;
    e_err  = m_err;
  endtask

  always @(negedge rst_n) model_reset();
  always @(posedge clk) model_edge(strobe, code, fine);

  // ---- monitors, every falling edge ------------------------------------------------
  // Inputs change just after a falling edge, so each sample sees one rising edge's result.
  logic [4:0] p_sig, p_dump;
  logic       p_valid = 1'b0;      // the previous sample is usable for the order checks
  bit         reset_since = 0;     // rst_n fell since the previous sample
  int         ov_len[5] = '{0, 0, 0, 0, 0};  // cycles each segment has had both enables high
  bit         reset_seen = 0;

  always @(negedge rst_n) begin
    reset_since = 1;
    reset_seen = 1;
  end

  task automatic monitor();
    int nov, nchg;
    cycles++;
    if (!reset_seen) return;  // power-up, before the first reset: the flops are unknown

    // Unknown outputs, the invariant, and the model.
    checks++;
    if (unknown({sig_en, dump_en, fine_en, busy, code_err})) begin
      fail($sformatf("unknown output: sig_en=%b dump_en=%b fine_en=%b busy=%b code_err=%b rst_n=%b",
                     sig_en, dump_en, fine_en, busy, code_err, rst_n));
      p_valid = 1'b0;
      reset_since = 0;
      return;
    end
    if ((sig_en | dump_en) !== 5'b11111)
      fail($sformatf("invariant: sig_en=%b dump_en=%b", sig_en, dump_en));
    if (m_known && (sig_en !== e_sig || dump_en !== e_dump || fine_en !== e_fine ||
                    busy !== e_busy || code_err !== e_err))
      fail($sformatf("model: want sig_en=%b dump_en=%b fine_en=%b busy=%b code_err=%b, got %b %b %b %b %b",
                     e_sig, e_dump, e_fine, e_busy, e_err, sig_en, dump_en, fine_en, busy, code_err));
    if (busy === 1'b0 && ones(fine_en) != 0 && fine_en !== exp_fine(ones(fine_en)))
      fail($sformatf("idle on a fine_en that is no setting: %b", fine_en));

    // One segment a slot: at most one segment in overlap, busy high while one is; settled
    // enables (busy low) hold a code's table.
    nov = 0;
    for (int i = 0; i < 5; i++) nov += (sig_en[i] & dump_en[i]);
    if (nov > 1) fail($sformatf("%0d segments in overlap at once: sig_en=%b dump_en=%b", nov, sig_en, dump_en));
    if (nov > 0 && busy !== 1'b1) fail("a segment in overlap with busy low");
    if (busy === 1'b0 && code_of(sig_en, dump_en) < 0)
      fail($sformatf("idle on enables of no code: sig_en=%b dump_en=%b", sig_en, dump_en));

    // The order, edge to edge, where no reset came between the samples.
    if (p_valid && !reset_since && rst_n) begin
      nchg = 0;
      for (int i = 0; i < 5; i++) begin
        nchg += (sig_en[i] != p_sig[i]) + (dump_en[i] != p_dump[i]);
        // never the old path dropped on the edge the new one rises (nor both dropped)
        if ((p_sig[i] ^ p_dump[i]) && (sig_en[i] != p_sig[i]) && (dump_en[i] != p_dump[i]))
          fail($sformatf("segment %0d: old enable dropped on the edge its new one rose (%b%b -> %b%b)",
                         i, p_sig[i], p_dump[i], sig_en[i], dump_en[i]));
        // the new path raised OVERLAP cycles before the old one is dropped
        if (p_sig[i] & p_dump[i] & ~(sig_en[i] & dump_en[i]) && ov_len[i] != OVERLAP)
          fail($sformatf("segment %0d: overlap of %0d cycles, want %0d", i, ov_len[i], OVERLAP));
      end
      if (nchg > 1) fail($sformatf("%0d enables moved on one edge: %b/%b -> %b/%b",
                                   nchg, p_sig, p_dump, sig_en, dump_en));
    end
    for (int i = 0; i < 5; i++) ov_len[i] = (sig_en[i] & dump_en[i]) ? ov_len[i] + 1 : 0;
    p_sig = sig_en;
    p_dump = dump_en;
    p_valid = 1'b1;
    reset_since = 0;
  endtask

  always @(negedge clk) monitor();

  // ---- stimulus helpers --------------------------------------------------
  // Called just after a falling edge: drive, let one rising edge pass.
  task automatic cycle(input logic s, input logic [2:0] c);
    strobe = s;
    code   = c;
    @(negedge clk);
  endtask

  // Idle cycles until busy is low; returns how many samples had busy high.
  task automatic wait_idle(output int n);
    n = 0;
    strobe = 1'b0;
    while (busy === 1'b1 && n < 200) begin
      @(negedge clk);
      n++;
    end
  endtask

  // A directed check, apart from the model.
  task automatic expect_state(input int k, input logic err, input string what);
    checks++;
    if (sig_en !== exp_sig(k) || dump_en !== exp_dump(k) || code_err !== err || busy !== 1'b0 ||
        units_on(sig_en) != exp_units(k))
      fail($sformatf("%s: want code %0d err %b idle, got sig_en=%b dump_en=%b code_err=%b busy=%b",
                     what, k, err, sig_en, dump_en, code_err, busy));
  endtask

  task automatic expect_word(input int k, input int f, input logic err, input string what);
    expect_state(k, err, what);
    checks++;
    if (fine_en !== exp_fine(f))
      fail($sformatf("%s: want fine %0d, got fine_en=%b", what, f, fine_en));
  endtask

  // From idle: strobe the word (k, f), wait for the change to end, check its length (a
  // fine-only change takes no busy cycle) and the result; fine is left at f.
  task automatic go_word(input int k, input int f, input string what);
    int from, n, want;
    from = code_of(sig_en, dump_en);
    fine = f[2:0];
    cycle(1'b1, k[2:0]);
    wait_idle(n);
    want = (from == k) ? 0 : ((from > k ? from - k : k - from) * SLOT - 1);
    checks++;
    if (n != want) fail($sformatf("%s: busy for %0d cycles, want %0d", what, n, want));
    expect_word(k, f, 1'b0, what);
  endtask

  // From idle: strobe k, wait for the change to end, check its length and the result.
  task automatic go(input int k, input string what);
    int from, n, want;
    from = code_of(sig_en, dump_en);
    cycle(1'b1, k[2:0]);
    wait_idle(n);
    want = (from == k) ? 0 : ((from > k ? from - k : k - from) * SLOT - 1);
    checks++;
    if (n != want) fail($sformatf("%s: busy for %0d cycles, want %0d", what, n, want));
    expect_state(k, 1'b0, what);
  endtask

  // Release rst_n mid-cycle with strobe held high on code c: the first two rising edges
  // are still in reset, the third takes the strobe.
  task automatic release_reset(input logic [2:0] c);
    strobe = 1'b1;
    code   = c;
    #2 rst_n = 1'b1;
    @(negedge clk) expect_state(5, 1'b0, "release, edge 1 (still in reset)");
    @(negedge clk) expect_state(5, 1'b0, "release, edge 2 (still in reset)");
    @(negedge clk);
    checks++;
    if (c < 3'd5 ? busy !== 1'b1 : busy !== 1'b0)
      fail($sformatf("release, edge 3 did not take code %0d (busy=%b)", c, busy));
    strobe = 1'b0;
  endtask

  // Assert rst_n between edges: every output at code 5 before any clock edge.
  task automatic assert_reset(input string what);
    #2 rst_n = 1'b0;
    #1;
    checks++;
    if (unknown({sig_en, dump_en, busy, code_err}) || sig_en !== exp_sig(5) ||
        dump_en !== exp_dump(5) || busy !== 1'b0 || code_err !== 1'b0)
      fail($sformatf("%s: asynchronous reset gave sig_en=%b dump_en=%b busy=%b code_err=%b",
                     what, sig_en, dump_en, busy, code_err));
    @(negedge clk);
  endtask

  // A delay of 1 to 9 ns from a falling edge that keeps off the rising edge at 5 ns.
  function automatic int skew();
    int d;
    d = $unsigned($random(seed)) % 8 + 1;
    return (d >= 5) ? d + 1 : d;
  endfunction

  // ---- vector table for the SPICE benches: +vectors=PATH writes it ----------------
  int m_sig[6], m_dump[6], m_fine[6];

  task automatic write_vectors(input string path);
    int fd;
    fd = $fopen(path, "w");
    if (fd == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    $fdisplay(fd, "* ------------------------------------------------------------------------------");
    $fdisplay(fd, "* bomvar: the gain-code table of the SPICE benches, generated by logic/tb_bomvar_seq.sv");
    $fdisplay(fd, "* ------------------------------------------------------------------------------");
    $fdisplay(fd, "* sig_mask and dump_mask are the decimal sig_en[4:0] and dump_en[4:0] that the RTL");
    $fdisplay(fd, "* outputs after a strobe of code k, fine_mask its fine_en[4:0] after a strobe of fine");
    $fdisplay(fd, "* setting j (bit map: bomvar design, 3); the including deck defines .param code and");
    $fdisplay(fd, "* fine; values outside 0..5 give -1. Remade by make vectors, not edited.");
    $fwrite(fd, ".param sig_mask = {");
    for (int k = 0; k < 6; k++) $fwrite(fd, "code==%0d ? %0d : ", k, m_sig[k]);
    $fwrite(fd, "-1}\n");
    $fwrite(fd, ".param dump_mask = {");
    for (int k = 0; k < 6; k++) $fwrite(fd, "code==%0d ? %0d : ", k, m_dump[k]);
    $fwrite(fd, "-1}\n");
    $fwrite(fd, ".param fine_mask = {");
    for (int k = 0; k < 6; k++) $fwrite(fd, "fine==%0d ? %0d : ", k, m_fine[k]);
    $fwrite(fd, "-1}\n");
    $fdisplay(fd, "* The same table as control-language vectors, for decks that set a setting's enables");
    $fdisplay(fd, "* with alter on the enable sources, so the netlist is not re-expanded between settings:");
    $fdisplay(fd, "* sig_mask_cK and dump_mask_cK for code K, fine_mask_fJ for fine setting J.");
    for (int k = 0; k < 6; k++) $fdisplay(fd, ".csparam sig_mask_c%0d = %0d", k, m_sig[k]);
    for (int k = 0; k < 6; k++) $fdisplay(fd, ".csparam dump_mask_c%0d = %0d", k, m_dump[k]);
    for (int k = 0; k < 6; k++) $fdisplay(fd, ".csparam fine_mask_f%0d = %0d", k, m_fine[k]);
    $fclose(fd);
    $display("wrote the code table");
  endtask

  // ---- the tests ---------------------------------------------------------
  initial begin
    string path;
    int n, len, x, y;
    logic s;
    logic [2:0] c;

    // The expected table against the gain arithmetic (28,20,14,10,7,5); adjacent codes
    // differ in one segment.
    for (int k = 0; k < 6; k++) begin
      checks++;
      if (units_on(exp_sig(k)) != exp_units(k) || (exp_sig(k) ^ exp_dump(k)) != 5'b11111)
        fail($sformatf("expected table, code %0d", k));
      if (k > 0 && ones(exp_sig(k) ^ exp_sig(k - 1)) != 1)
        fail($sformatf("expected table, codes %0d and %0d", k - 1, k));
    end
`ifndef GATES  // the routed netlist (logic/flow/run.sh) has no parameter left
    checks++;
    if (dut.OVERLAP != OVERLAP) fail($sformatf("the RTL's OVERLAP is %0d, the design's %0d", dut.OVERLAP, OVERLAP));
`endif

    // Power-up: the flops start unknown; reset, asserted between edges with no clock edge
    // yet, must leave no output unknown, and strobes are ignored while it lasts.
    #1 rst_n = 1'b0;
    #1;
    checks++;
    if (unknown({sig_en, dump_en, busy, code_err}))
      fail($sformatf("power-up reset: unknown output sig_en=%b dump_en=%b busy=%b code_err=%b",
                     sig_en, dump_en, busy, code_err));
    @(negedge clk) expect_state(5, 1'b0, "reset asserted");
    for (int i = 0; i < 8; i++) begin
      cycle(1'b1, i[2:0]);
      expect_state(5, 1'b0, "strobe during reset");
    end
    release_reset(3'd0);
    wait_idle(n);
    expect_state(0, 1'b0, "first change after reset, 5 -> 0");

    // Every valid code to every valid code (the same code included): the length of busy,
    // the end state, and (monitors) the order of every edge.
    for (int a = 0; a < 6; a++)
      for (int b = 0; b < 6; b++) begin
        go(a, $sformatf("set %0d", a));
        go(b, $sformatf("%0d -> %0d", a, b));
      end

    // A strobe on each edge of a change, and one past its end: a valid code is taken once
    // the change ends, a refused one only raises code_err.
    for (int from = 0; from < 6; from += 5) begin
      len = 5 * SLOT;
      for (int t = 0; t <= len; t++) begin
        x = (t + from) % 8;
        go(from, $sformatf("set %0d", from));
        cycle(1'b1, 3'(5 - from));  // the change across all five segments
        for (int i = 0; i < t; i++) cycle(1'b0, 3'(i));
        cycle(1'b1, x[2:0]);
        wait_idle(n);
        if (x < 6) expect_state(x, 1'b0, $sformatf("strobe of %0d, %0d edges into %0d -> %0d", x, t, from, 5 - from));
        else expect_state(5 - from, 1'b1, $sformatf("refused %0d, %0d edges into %0d -> %0d", x, t, from, 5 - from));
      end
    end

    // Two strobes during one change: the last one wins, whatever the first; a refused code
    // after a valid one leaves the valid one pending and code_err high.
    for (x = 0; x < 6; x++)
      for (y = 0; y < 6; y++) begin
        go(0, "set 0");
        cycle(1'b1, 3'd5);
        cycle(1'b0, 3'd0);
        cycle(1'b1, 3'(x));
        for (int i = 0; i < 2 * SLOT; i++) cycle(1'b0, 3'd7);
        cycle(1'b1, 3'(y));
        wait_idle(n);
        expect_state(y, 1'b0, $sformatf("strobes %0d then %0d during 0 -> 5: the last wins", x, y));
      end
    for (x = 0; x < 5; x++) begin
      go(0, "set 0");
      cycle(1'b1, 3'd5);
      cycle(1'b1, 3'(x));
      cycle(1'b1, 3'd6);
      wait_idle(n);
      expect_state(x, 1'b1, $sformatf("strobe %0d then 6 during 0 -> 5", x));
      go(x, $sformatf("valid strobe of the same code %0d clears code_err", x));
    end

    // Codes 6 and 7 refused from every valid state; the error holds through idle cycles and
    // further refusals and clears on the next valid strobe.
    for (int a = 0; a < 6; a++) begin
      go(a, $sformatf("set %0d", a));
      cycle(1'b1, 3'd6);
      expect_state(a, 1'b1, $sformatf("code 6 refused at %0d", a));
      for (int c2 = 0; c2 < 8; c2++) begin
        cycle(1'b0, c2[2:0]);
        expect_state(a, 1'b1, $sformatf("code_err holds at %0d", a));
      end
      cycle(1'b1, 3'd7);
      expect_state(a, 1'b1, $sformatf("code 7 refused at %0d", a));
      go((a + 3) % 6, $sformatf("valid strobe clears code_err, %0d -> %0d", a, (a + 3) % 6));
    end

    // Strobe low: code moves through all eight values, nothing changes.
    for (int a = 0; a < 6; a++) begin
      go(a, $sformatf("set %0d", a));
      for (int c2 = 0; c2 < 8; c2++) begin
        cycle(1'b0, c2[2:0]);
        expect_state(a, 1'b0, $sformatf("strobe low, code=%0d, holds %0d", c2, a));
      end
    end

    // Reset in every phase of a change (each edge of 0 -> 5, 5 -> 0 and 2 -> 3, and the
    // cycle after), with a pending strobe and code_err set: outputs at code 5 before any
    // edge, nothing pending after the release.
    for (int p = 0; p < 3; p++) begin
      int a, b;
      a = (p == 0) ? 0 : (p == 1) ? 5 : 2;
      b = (p == 0) ? 5 : (p == 1) ? 0 : 3;
      len = (a > b ? a - b : b - a) * SLOT;
      for (int t = 0; t <= len; t++) begin
        go(a, $sformatf("set %0d", a));
        cycle(1'b1, 3'(b));
        if (t > 0) cycle(1'b1, 3'd1);  // pending
        if (t > 1) cycle(1'b1, 3'd7);  // code_err
        for (int i = 3; i <= t; i++) cycle(1'b0, 3'd0);
        assert_reset($sformatf("reset %0d edges into %0d -> %0d", t, a, b));
        cycle(1'b1, 3'd2);
        expect_state(5, 1'b0, "strobe during reset");
        strobe = 1'b0;
        #2 rst_n = 1'b1;
        for (int i = 0; i < 2 * SLOT; i++) cycle(1'b0, 3'd0);
        expect_state(5, 1'b0, $sformatf("after reset %0d edges into %0d -> %0d: nothing pending", t, a, b));
      end
    end

    // Reset asserted again one or two edges into the synchroniser's release, with a strobe
    // held: the release starts over, and the third edge after the last rise takes the code.
    for (int k = 1; k <= 2; k++) begin
      go(3, "set 3");
      assert_reset($sformatf("reset before a release cut after %0d edges", k));
      strobe = 1'b1;
      code = 3'd0;
      #2 rst_n = 1'b1;
      for (int i = 0; i < k; i++) @(negedge clk) expect_state(5, 1'b0, "release, still in reset");
      assert_reset($sformatf("reset %0d edges into the release", k));
      release_reset(3'd0);
      wait_idle(n);
      expect_state(0, 1'b0, $sformatf("release after a cut one, %0d edges in", k));
    end

    // A refused code straight out of reset, then the first valid strobe.
    assert_reset("reset while idle");
    @(negedge clk);
    release_reset(3'd6);
    expect_state(5, 1'b1, "code 6 on the first edge out of reset");
    go(2, "first valid strobe after reset");

    // The gain word. Every word to every word: the length of busy, the end state with its
    // fine setting, and (monitors, model) every edge.
    go_word(0, 0, "word: set 0, 0");
    for (int a = 0; a < 36; a++)
      for (int b = 0; b < 36; b++) begin
        go_word(a / 6, a % 6, $sformatf("word: set %0d", a));
        go_word(b / 6, b % 6, $sformatf("word: %0d -> %0d", a, b));
      end

    // A strobe on each edge of the walk 0 -> 5 (fine 0) and one past its end, of the same
    // code with fine 1 to 5 (fine alone left pending: it moves on the edge after the walk's
    // last break, busy held until then; the review of the later work, H3), or of another
    // code with a fine setting (the next change moves fine on its first make).
    len = 5 * SLOT;
    for (int t = 0; t <= len; t++)
      for (int w = 0; w < 10; w++) begin
        int k2, f2;
        k2 = (w < 5) ? 5 : (w - 5);
        f2 = (w < 5) ? w + 1 : (5 - (w - 5));
        go_word(0, 0, "word: set 0, 0");
        fine = 3'd0;
        cycle(1'b1, 3'd5);
        for (int i = 0; i < t; i++) cycle(1'b0, 3'(i));
        fine = f2[2:0];
        cycle(1'b1, k2[2:0]);
        fine = 3'd0;
        wait_idle(n);
        expect_word(k2, f2, 1'b0, $sformatf("word: strobe of %0d, %0d, %0d edges into 0 -> 5", k2, f2, t));
      end

    // Fine 6 and 7 refused (with code_err), with a valid code or not, from every word's
    // code; the enables and fine_en hold; a valid strobe clears code_err.
    for (int a = 0; a < 6; a++)
      for (int f2 = 6; f2 < 8; f2++) begin
        go_word(a, 5 - a, $sformatf("word: set %0d, %0d", a, 5 - a));
        fine = f2[2:0];
        cycle(1'b1, 3'((a + 2) % 6));
        expect_word(a, 5 - a, 1'b1, $sformatf("word: fine %0d refused at %0d", f2, a));
        fine = 3'd0;
        cycle(1'b0, 3'd0);
        expect_word(a, 5 - a, 1'b1, "word: code_err holds");
        go_word(a, 0, $sformatf("word: valid strobe clears code_err at %0d", a));
      end

    // Random soak against the model (fixed seed): strobes on about one edge in three,
    // every code and fine value, and a reset about every 700 cycles, asserted anywhere in a
    // cycle.
    for (int i = 0; i < 30000; i++) begin
      s = ($unsigned($random(seed)) % 3) == 0;
      c = $random(seed);
      fine = $random(seed);
      if (($unsigned($random(seed)) % 700) == 0) begin
        #(skew()) rst_n = 1'b0;
        @(negedge clk);
        #(skew()) rst_n = 1'b1;
        @(negedge clk);
      end
      cycle(s, c);
    end
    wait_idle(n);

    // Vectors: what the DUT outputs once a strobe of each code, then of each fine setting,
    // has been taken.
    fine = 3'd0;
    for (int k = 0; k < 6; k++) begin
      cycle(1'b1, k[2:0]);
      wait_idle(n);
      expect_word(k, 0, 1'b0, $sformatf("vector code %0d", k));
      m_sig[k]  = sig_en;
      m_dump[k] = dump_en;
    end
    for (int f2 = 0; f2 < 6; f2++) begin
      fine = f2[2:0];
      cycle(1'b1, 3'd5);
      wait_idle(n);
      expect_word(5, f2, 1'b0, $sformatf("vector fine %0d", f2));
      m_fine[f2] = fine_en;
    end
    fine = 3'd0;
    if ($value$plusargs("vectors=%s", path)) write_vectors(path);

    // The figure, failures = N, is the very last line (no $fatal): the logic_failures row
    // judges it, and make logic-run fails only when the line is missing.
    $display("checks: %0d, monitors ran on %0d cycles", checks, cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: a hung bench still ends with a failure count.
  initial begin
    #20ms;
    fail("watchdog: bench did not finish");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
