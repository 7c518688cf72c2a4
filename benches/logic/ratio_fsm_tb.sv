// Ratio logic testbench
//
// Method: the cases in tests/cases/logic drive EN, CMP and the output
// monitor (CMPO) of ratio_fsm at set times against a 1 MHz CLK, and a model
// of the phase generator drives PHA and PHB from PHEN. A case may give VIN
// and VOUT instead of CMPO, and a model of the output monitor then answers
// each threshold the logic selects. A reference model of
// the sequencing, written from the switch table and the sequencing rules,
// predicts every output at four points of each period (10.5 ns after each
// CLK edge, inside the dead time, and in the middle of PHA and PHB).
// failures counts checkpoints whose outputs differ from the reference, case
// expectations that fail, outputs still set 1 ps after EN falls, and switch
// changes that close two switches the table never closes together.
// reset_unknowns counts output bits that are X or Z while EN is low (from
// time zero on) and between EN rising and the first sample.

`timescale 1ns / 1ps

module ratio_fsm_tb;

  localparam real PERIOD = 1000.0;
  localparam real RAMP   = 18.0;
  localparam real GATE   = 1.0;

  localparam int RATIO_3_2 = 0;
  localparam int RATIO_1   = 1;
  localparam int RATIO_2_3 = 2;
  localparam int RATIO_1_2 = 3;

  typedef enum int {SLEEP, SYNC, IDLE, SEARCH, PRECHARGE, RUN, GUARD} state_t;

  // Stimulus and outputs
  logic        clk;
  logic        en;
  logic [3:1]  cmp;
  logic        cmpo;
  wire         pha;
  wire         phb;
  wire [11:1]  sw;
  wire         vhiin;
  wire         vhiout;
  wire         pre;
  wire         sel1;
  wire         sel23;
  wire         sel12;
  wire         sel107;
  wire         der;
  wire         phen;
  wire [1:0]   ratio;

  ratio_fsm dut (
    .clk    (clk),
    .en     (en),
    .pha    (pha),
    .phb    (phb),
    .cmp    (cmp),
    .cmpo   (cmpo),
    .sw     (sw),
    .vhiin  (vhiin),
    .vhiout (vhiout),
    .pre    (pre),
    .sel1   (sel1),
    .sel23  (sel23),
    .sel12  (sel12),
    .sel107 (sel107),
    .der    (der),
    .phen   (phen),
    .ratio  (ratio)
  );

  // Clock, first rising edge at 1 us
  initial begin
    clk = 1'b0;
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Phase generator model
  // As in nonoverlap_clock, each phase is a NOR of its CLK level, PHEN low
  // and the late copy of the other phase, and a late copy stays high until
  // its phase has been low for one ramp delay (about 20 ns of dead time at
  // the logic pins). PHA is the CLK-high half.
  wire a_late;
  wire b_late;

  assign #(RAMP) a_late = !(phen && !pha);
  assign #(RAMP) b_late = !(phen && !phb);
  assign #(GATE) pha    = phen && clk && !b_late;
  assign #(GATE) phb    = phen && !clk && !a_late;

  // Switch table
  // Closed switches of each ratio and phase, from the power stage's table.
  function automatic logic [11:1] closed(input string list);
    logic [11:1] set;
    int          number;
    set    = '0;
    number = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i < list.len() && list[i] >= "0" && list[i] <= "9")
        number = number * 10 + (list[i] - "0");
      else if (number != 0) begin
        set[number] = 1'b1;
        number      = 0;
      end
    end
    return set;
  endfunction

  function automatic logic [11:1] phase_set(input int code, input bit phase_b);
    case (code)
      RATIO_3_2: return phase_b ? closed("3 4 10 11") : closed("1 5 9");
      RATIO_1:   return closed("1 2 3 4 8 9");
      RATIO_2_3: return phase_b ? closed("3 5 9")     : closed("1 2 6 7");
      default:   return phase_b ? closed("3 4 8 9")   : closed("1 2 6 7");
    endcase
  endfunction

  // Forbidden pairs
  // Two switches on a common node that no phase of any ratio closes
  // together, so closing both shorts a capacitor or joins two rails.
  logic [11:1] forbidden [1:11];

  initial begin
    logic [11:1] node [0:6];
    logic [11:1] together [1:11];
    logic [11:1] set;
    node[0] = closed("1 2 10 11");
    node[1] = closed("3 4 6 7");
    node[2] = closed("8 9");
    node[3] = closed("1 3");
    node[4] = closed("5 6 8 10");
    node[5] = closed("2 4 5");
    node[6] = closed("7 9 11");
    for (int i = 1; i <= 11; i++) begin
      forbidden[i] = '0;
      together[i]  = '0;
    end
    for (int code = 0; code < 8; code++) begin
      set = phase_set(code / 2, code % 2);
      for (int i = 1; i <= 11; i++)
        if (set[i]) together[i] |= set;
    end
    for (int n = 0; n < 7; n++)
      for (int i = 1; i <= 11; i++)
        if (node[n][i]) forbidden[i] |= node[n] & ~together[i];
  end

  // Thermometer decode
  function automatic int decode(input logic [3:1] code);
    case (code)
      3'b000:  return RATIO_3_2;
      3'b001:  return RATIO_1;
      3'b011:  return RATIO_2_3;
      3'b111:  return RATIO_1_2;
      default: return -1;
    endcase
  endfunction

  // Reference model
  state_t     ref_state;
  int         ref_ratio;
  int         ref_synced;
  int         ref_falls;
  int         ref_last;
  int         ref_settle;
  bit         ref_settled;
  bit         ref_resume;
  logic [3:1] ref_cmp_q;
  logic [3:1] ref_cmp_prev;
  bit         ref_cmpo_q;
  bit         ref_cmpo_r;
  bit         ref_vin_q;
  bit         ref_vin_r;
  logic [2:0] ref_check_r;
  bit         ref_rail;
  bit         ref_first;
  bit         ref_one_held;
  bit         ref_toggle_r;
  bit         ref_toggle_f;

  function automatic bit waking(input state_t state);
    return state == SYNC || state == IDLE;
  endfunction

  function automatic bit lower_ratio(input int from, input int to);
    return to > from;
  endfunction

  // Monitor checks of the wake search
  // A check is a ratio code for k (1, 2/3 or 1/2, and 1.07 on the 3/2 code)
  // and a derated flag (0.8 k VIN). The monitor has no 3/2 threshold, so
  // 3/2 is judged against VIN and 0.8 VIN.
  typedef struct packed {
    logic [1:0] k;
    logic       derated;
  } check_t;

  function automatic check_t make_check(input int k, input bit derated);
    check_t c;
    c.k       = k[1:0];
    c.derated = derated;
    return c;
  endfunction

  function automatic check_t derated_check(input int ratio);
    return make_check(ratio == RATIO_3_2 ? RATIO_1 : ratio, 1);
  endfunction

  function automatic check_t first_check(input int sample);
    return make_check(sample == RATIO_3_2 ? RATIO_1 : sample, 0);
  endfunction

  function automatic check_t second_check(input int sample, input bit above);
    case (sample)
      RATIO_3_2: return make_check(RATIO_1, 1);
      RATIO_1:   return above ? make_check(RATIO_3_2, 0) : make_check(RATIO_1, 1);
      RATIO_2_3: return above ? make_check(RATIO_1, 0) : make_check(RATIO_2_3, 1);
      default:   return above ? make_check(RATIO_2_3, 1) : make_check(RATIO_1_2, 1);
    endcase
  endfunction

  // The check the first two leave open, or VIN for the rail
  function automatic check_t third_check(input int sample, input bit above, input bit second);
    if (sample == RATIO_1 && !above && !second)   return make_check(RATIO_2_3, 1);
    if (sample == RATIO_2_3 && above && !second)  return make_check(RATIO_1, 1);
    if (sample == RATIO_2_3 && !above && !second) return make_check(RATIO_1_2, 1);
    if (sample == RATIO_1_2 && above && second)   return make_check(RATIO_2_3, 0);
    return make_check(RATIO_1, 0);
  endfunction

  // Outcome of the search from the sample and the three answers
  // above: VOUT over k VIN of the sample; second and third as checked.
  task automatic search_outcome(input int sample, input bit above, input bit second,
                                input bit third);
    ref_state = RUN;
    ref_ratio = sample;
    ref_rail  = 0;
    case (sample)
      RATIO_3_2:
        if (second) ref_rail = third;
        else        ref_state = PRECHARGE;
      RATIO_1:
        if (above) begin
          ref_rail = third;
          if (second) ref_ratio = RATIO_3_2;
        end else if (!second) begin
          if (third) ref_ratio = RATIO_2_3;
          else       ref_state = PRECHARGE;
        end
      RATIO_2_3:
        if (above && second) begin
          ref_state = GUARD;
          ref_rail  = 1;
        end else if (above) begin
          if (third) ref_ratio = RATIO_1;
          else       ref_state = GUARD;
        end else if (!second) begin
          if (third) ref_ratio = RATIO_1_2;
          else       ref_state = PRECHARGE;
        end
      default:
        if (above && second && !third) ref_ratio = RATIO_2_3;
        else if (above)                ref_state = GUARD;
        else if (!second)              ref_state = PRECHARGE;
    endcase
  endtask

  // Check in force in one half of the period
  function automatic check_t ref_check(input bit high_half);
    case (ref_state)
      SYNC, IDLE: return high_half ? first_check(decode(ref_cmp_q))
                                  : second_check(decode(ref_cmp_q), ref_cmpo_q);
      SEARCH:    return third_check(ref_ratio, ref_first, ref_cmpo_r);
      PRECHARGE: return make_check(ref_ratio == RATIO_3_2 ? RATIO_1 : ref_ratio, 1);
      RUN:       return high_half || decode(ref_cmp_q) < 0 || decode(ref_cmp_q) >= ref_ratio
                        ? make_check(RATIO_1, 0) : derated_check(decode(ref_cmp_q));
      GUARD:     return high_half || !ref_rail ? make_check(ref_ratio == RATIO_3_2 ? RATIO_1 : ref_ratio, 0)
                                           : make_check(RATIO_1, 0);
      default:   return make_check(RATIO_1, 0);
    endcase
  endfunction

  // Clear everything when EN falls, whatever the clock does
  always @(negedge en) begin
    ref_state    = SLEEP;
    ref_ratio    = RATIO_3_2;
    ref_last     = -1;
    ref_settle   = 0;
    ref_settled  = 0;
    ref_resume   = 0;
    ref_falls    = 0;
    ref_cmp_q    = '0;
    ref_cmp_prev = '0;
    ref_cmpo_q   = 0;
    ref_cmpo_r   = 0;
    ref_vin_q    = 0;
    ref_vin_r    = 0;
    ref_check_r  = make_check(RATIO_1, 0);
    ref_rail     = 0;
    ref_first    = 0;
    ref_one_held = 0;
    ref_toggle_r = 0;
    ref_toggle_f = 0;
  end

  always @(posedge en) begin
    ref_state  = SYNC;
    ref_synced = 0;
  end

  // Advance the sequence on each rising edge
  always @(posedge clk) if (en === 1'b1) begin
    state_t before_state;
    int     before_ratio;
    int     sample;
    bit     confirmed;
    bit     cmpo_now;
    bit     vin_now;
    check_t in_force;

    before_state = ref_state;
    before_ratio = ref_ratio;
    cmpo_now     = cmpo;
    in_force     = ref_check(ref_toggle_r != ref_toggle_f);
    vin_now      = in_force.k == RATIO_1 && !in_force.derated;
    sample       = decode(ref_cmp_q);
    confirmed    = sample >= 0 && sample == ref_last && sample != ref_ratio
                   && (ref_settled || !lower_ratio(ref_ratio, sample));
    if (ref_state != SYNC && ref_vin_q)      ref_rail = ref_cmpo_q;
    else if (ref_state != SYNC && ref_vin_r) ref_rail = ref_cmpo_r;

    case (ref_state)
      SYNC: begin
        ref_synced++;
        if (ref_synced == 2) ref_state = IDLE;
      end
      IDLE:
        if (ref_falls >= 3 && sample >= 0 && ref_cmp_q == ref_cmp_prev) begin
          ref_ratio = sample;
          ref_first = ref_cmpo_q;
          ref_state = SEARCH;
        end
      SEARCH:
        search_outcome(ref_ratio, ref_first, ref_cmpo_r, ref_cmpo_q);
      PRECHARGE:
        if (confirmed)       ref_ratio = sample;
        else if (ref_cmpo_q) ref_state = RUN;
      RUN:
        if (confirmed && lower_ratio(ref_ratio, sample)) begin
          ref_state = GUARD;
          ref_ratio = sample;
        end else if (confirmed && ref_check_r == derated_check(sample)) begin
          if (!ref_cmpo_r) ref_state = PRECHARGE;
          ref_ratio = sample;
        end
      GUARD:
        if (confirmed) ref_ratio = sample;
        else if (!ref_cmpo_q || ref_ratio == RATIO_3_2) ref_state = RUN;
      default: ;
    endcase

    if (before_state == SEARCH) begin
      ref_last    = -1;
      ref_settle  = 2;
      ref_settled = 0;
    end else if (before_state != SLEEP && before_state != SYNC) begin
      ref_last    = sample;
      ref_settled = ref_settle == 0;
      if (ref_settle > 0) ref_settle--;
    end
    ref_resume   = before_state == GUARD && ref_state == RUN;
    ref_cmpo_r   = cmpo_now;
    ref_vin_r    = vin_now;
    ref_check_r  = in_force;
    ref_toggle_r = !ref_toggle_r;
    ref_one_held = before_state == RUN && before_ratio == RATIO_1
                   && ref_state == RUN && ref_ratio == RATIO_1;
  end

  // Register the comparators and the monitor on each falling edge
  always @(negedge clk) if (en === 1'b1) begin
    check_t in_force;
    in_force     = ref_check(ref_toggle_r != ref_toggle_f);
    ref_vin_q    = in_force.k == RATIO_1 && !in_force.derated;
    ref_cmp_prev = ref_cmp_q;
    ref_cmp_q    = cmp;
    ref_cmpo_q   = cmpo;
    ref_falls++;
    ref_toggle_f = ref_toggle_r;
  end

  // Expected outputs
  // point: 0 dead time after the rising edge, 1 middle of PHA, 2 dead time
  // after the falling edge, 3 middle of PHB.
  typedef struct packed {
    logic [11:1] sw;
    logic        vhiin;
    logic        vhiout;
    logic        pre;
    logic        sel1;
    logic        sel23;
    logic        sel12;
    logic        sel107;
    logic        der;
    logic        phen;
    logic [1:0]  ratio;
  } outputs_t;

  function automatic outputs_t expected(input int point);
    outputs_t out;
    check_t   in_force;
    out = '0;
    if (en !== 1'b1) return out;
    in_force  = ref_check(ref_toggle_r != ref_toggle_f);
    if (waking(ref_state) && decode(ref_cmp_q) < 0) in_force = make_check(RATIO_1, 0);
    out.sel1  = in_force.k == RATIO_1;
    out.sel23 = in_force.k == RATIO_2_3;
    out.sel12  = in_force.k == RATIO_1_2;
    out.sel107 = in_force.k == RATIO_3_2;
    out.der   = in_force.derated;
    out.pre   = ref_state == PRECHARGE;
    out.phen  = ref_state == RUN;
    out.ratio = waking(ref_state) ? 2'd0 : ref_ratio[1:0];
    if (ref_state == RUN && (ref_resume || (ref_ratio == RATIO_3_2 && !ref_rail))) begin
      out.vhiout = 0;
      out.vhiin  = 0;
    end else if (ref_state == RUN || ref_state == GUARD) begin
      out.vhiout = ref_rail;
      out.vhiin  = !ref_rail;
    end else if (ref_state == PRECHARGE)
      out.vhiin = 1;

    // PHA carries phase B
    if (ref_state == RUN)
      case (point)
        0: out.sw = ref_one_held ? phase_set(RATIO_1, 0) : '0;
        1: out.sw = phase_set(ref_ratio, 1);
        2: out.sw = ref_ratio == RATIO_1 ? phase_set(RATIO_1, 0) : '0;
        3: out.sw = phase_set(ref_ratio, 0);
      endcase
    return out;
  endfunction

  function automatic outputs_t observed();
    return {sw, vhiin, vhiout, pre, sel1, sel23, sel12, sel107, der, phen, ratio};
  endfunction

  // Counters and reporting
  int    failures       = 0;
  int    reset_unknowns = 0;
  int    checks         = 0;
  int    shown          = 0;
  string case_name      = "(none)";

  task automatic fail(input string what);
    failures++;
    if (shown < 40) $display("FAIL %0.1f ns [%s] %s", $realtime, case_name, what);
    else if (shown == 40) $display("further failures not shown");
    shown++;
  endtask

  function automatic int unknown_bits(input outputs_t out);
    logic [$bits(outputs_t) - 1:0] bits;
    int count;
    bits  = out;
    count = 0;
    for (int i = 0; i < $bits(outputs_t); i++) if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  function automatic string state_name(input state_t state);
    case (state)
      SLEEP:     return "sleep";
      SYNC:      return "sync";
      IDLE:      return "idle";
      SEARCH:    return "search";
      PRECHARGE: return "precharge";
      RUN:       return "run";
      default:   return "guard";
    endcase
  endfunction

  // List the outputs that differ
  function automatic string differences(input outputs_t got, input outputs_t want,
                                        input outputs_t mask);
    string text;
    text = "";
    if ((got.sw ^ want.sw) !== '0)         text = {text, $sformatf(" sw %b not %b", got.sw, want.sw)};
    if (got.vhiin !== want.vhiin)          text = {text, $sformatf(" vhiin %b", got.vhiin)};
    if (got.vhiout !== want.vhiout)        text = {text, $sformatf(" vhiout %b", got.vhiout)};
    if (got.pre !== want.pre)              text = {text, $sformatf(" pre %b", got.pre)};
    if (mask.sel1 && {got.sel1, got.sel23, got.sel12, got.sel107}
                     !== {want.sel1, want.sel23, want.sel12, want.sel107})
      text = {text, $sformatf(" sel1/23/12/107 %b not %b", {got.sel1, got.sel23, got.sel12, got.sel107},
                              {want.sel1, want.sel23, want.sel12, want.sel107})};
    if (got.der !== want.der)              text = {text, $sformatf(" der %b", got.der)};
    if (got.phen !== want.phen)            text = {text, $sformatf(" phen %b", got.phen)};
    if (got.ratio !== want.ratio)          text = {text, $sformatf(" ratio %b not %b", got.ratio, want.ratio)};
    return text;
  endfunction

  // Compare at the checkpoints of every period
  // On an invalid code the threshold select is only required to be one-hot.
  task automatic checkpoint(input int point);
    outputs_t want;
    outputs_t got;
    outputs_t mask;
    want = expected(point);
    got  = observed();
    mask = '1;
    if (en === 1'b1 && waking(ref_state) && decode(ref_cmp_q) < 0) begin
      mask.sel1  = 0;
      mask.sel23 = 0;
      mask.sel12  = 0;
      mask.sel107 = 0;
      mask.der   = 0;
      if ({sel1, sel23, sel12, sel107} !== 4'b1000 && {sel1, sel23, sel12, sel107} !== 4'b0100
          && {sel1, sel23, sel12, sel107} !== 4'b0010 && {sel1, sel23, sel12, sel107} !== 4'b0001)
        fail("idle on an invalid code: threshold select not one-hot");
    end
    if (en !== 1'b1 || waking(ref_state))
      reset_unknowns += unknown_bits(got);
    checks++;
    if (((got ^ want) & mask) !== '0)
      fail($sformatf("point %0d in %s, ratio %s:%s", point, state_name(ref_state),
                     ratio_name(ref_ratio[1:0]), differences(got, want, mask)));
  endtask

  initial begin
    #0.5;
    checkpoint(3);
    forever begin
      @(posedge clk);
      #10.5 checkpoint(0);
      #240 checkpoint(1);
      @(negedge clk);
      #10.5 checkpoint(2);
      #240 checkpoint(3);
    end
  end

  // Every output opens 1 ps after EN falls
  always @(negedge en) begin
    #0.001;
    reset_unknowns += unknown_bits(observed());
    if (observed() !== '0) fail($sformatf("outputs %b 1 ps after EN fell", observed()));
  end

  // No forbidden pair at any change of the switches
  always @(sw) begin
    logic [11:1] now;
    #0.001;
    now = sw;
    for (int i = 1; i <= 11; i++)
      if (now[i] === 1'b1 && (now & forbidden[i]) !== '0)
        fail($sformatf("switches %b close S%0d with a forbidden partner", now, i));
  end

  // Output monitor model
  // Once a case gives VIN and VOUT (in mV), CMPO is VOUT above the selected
  // threshold (k VIN, or 0.8 k VIN when derated), 150 ns after the
  // selection or a level moves, as the monitor settles in under 0.3 us.
  bit  monitor_model;
  int  vin_mv;
  int  vout_mv;
  bit  model_out;

  always @(sel1, sel23, sel12, sel107, der, vin_mv, vout_mv) begin
    real k;
    k = sel23 === 1'b1 ? 2.0 / 3.0 : sel12 === 1'b1 ? 0.5 : sel107 === 1'b1 ? 1.07 : 1.0;
    if (der === 1'b1) k = 0.8 * k;
    model_out <= #150 vout_mv > k * vin_mv;
  end

  always @(model_out, monitor_model) if (monitor_model) cmpo = model_out;

  // Case expectations
  // The state is read from the outputs: precharge by PRE, run by PHEN,
  // guard by a rail switch with neither, idle (and the wake search) by no
  // rail switch.
  function automatic string seen_state();
    if (en !== 1'b1)                 return "sleep";
    if (pre === 1'b1)                return "precharge";
    if (phen === 1'b1)               return "run";
    if ((vhiin | vhiout) === 1'b1)   return "guard";
    if ((vhiin | vhiout) === 1'b0)   return "idle";
    return "unknown";
  endfunction

  function automatic string ratio_name(input logic [1:0] code);
    case (code)
      2'd0:    return "3/2";
      2'd1:    return "1";
      2'd2:    return "2/3";
      2'd3:    return "1/2";
      default: return "unknown";
    endcase
  endfunction

  task automatic expect_value(input string what, input string value);
    logic [11:1] want;
    string       seen;
    string       model;
    checks++;
    if (what == "sw") begin
      want = value == "none" ? '0 : closed(value);
      if (sw !== want) fail($sformatf("expect switches %b, outputs show %b", want, sw));
      return;
    end
    if (what == "rail") begin
      seen = {vhiin, vhiout} === 2'b10 ? "vin" : {vhiin, vhiout} === 2'b01 ? "vout"
           : {vhiin, vhiout} === 2'b00 ? "none" : "both";
      if (seen != value) fail($sformatf("expect rail %s, outputs show %s", value, seen));
      return;
    end
    if (what == "state") begin
      seen  = seen_state();
      model = state_name(ref_state);
      if (ref_state == SYNC || ref_state == SEARCH) model = "idle";
    end else begin
      seen  = ratio_name(ratio);
      model = ratio_name(ref_ratio[1:0]);
      if (ref_state == SLEEP || waking(ref_state)) model = "3/2";
    end
    if (seen != value) fail($sformatf("expect %s %s, outputs show %s", what, value, seen));
    if (model != value) fail($sformatf("expect %s %s, reference model has %s", what, value, model));
  endtask

  // Case reader
  int base_cycle = 0;

  task automatic bad_case(input string file, input int line_number, input string why);
    $display("error: %s line %0d: %s", file, line_number, why);
    $fatal(1, "case file not usable, no figures printed");
  endtask

  task automatic run_case(input string file);
    int    fd;
    int    line_number;
    int    fields;
    int    cycle;
    int    offset;
    int    last_time;
    int    at;
    bit    ended;
    string line;
    string name;
    string value;
    string extra;

    fd = $fopen(file, "r");
    if (fd == 0) bad_case(file, 0, "cannot open");
    line_number = 0;
    last_time   = 0;
    ended       = 0;
    case_name   = file;

    // Start each case asleep
    if ($time == 0) en <= 1'b0;
    else            en = 1'b0;
    cmp           = 3'b000;
    cmpo          = 1'b0;
    monitor_model = 0;
    vin_mv        = 0;
    vout_mv       = 0;

    while ($fgets(line, fd)) begin
      line_number++;
      name  = "";
      value = "";
      extra = "";
      if (line_number == 1) begin
        if (line.len() < 3 || line[0] != "#") bad_case(file, 1, "first line must be a title comment");
        $display("case %s:%s", file, line.substr(1, line.len() - 2));
        continue;
      end
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (ended) bad_case(file, line_number, "line after end");

      fields = $sscanf(line, "%d %d %s %s %s", cycle, offset, name, value, extra);
      if (fields < 3) bad_case(file, line_number, "expected CYCLE OFFSET NAME [VALUE]");
      if (offset < 0 || offset > 999 || cycle < 0) bad_case(file, line_number, "time out of range");
      at = cycle * 1000 + offset;
      if (at == 0 && name == "en") bad_case(file, line_number, "EN starts low in every case");
      if (at < last_time) bad_case(file, line_number, "time goes backwards");
      last_time = at;
      #(base_cycle * PERIOD + at - $realtime);

      if (name == "end" && fields == 3) begin
        ended = 1;
      end else if (name == "en" && fields == 4 && (value == "0" || value == "1")) begin
        en = value == "1";
      end else if (name == "cmpo" && fields == 4 && (value == "0" || value == "1")) begin
        if (monitor_model) bad_case(file, line_number, "CMPO comes from the monitor model once VIN or VOUT is given");
        cmpo = value == "1";
      end else if ((name == "vin" || name == "vout") && fields == 4) begin
        int level;
        if ($sscanf(value, "%d", level) != 1 || level < 0 || level > 4000)
          bad_case(file, line_number, "VIN and VOUT are whole mV from 0 to 4000");
        if (name == "vin") vin_mv = level;
        else               vout_mv = level;
        monitor_model = 1;
        cmpo          = model_out;
      end else if (name == "cmp" && fields == 4 && value.len() == 3) begin
        for (int i = 0; i < 3; i++) begin
          if (value[i] != "0" && value[i] != "1") bad_case(file, line_number, "CMP must be three bits");
          cmp[3 - i] = value[i] == "1";
        end
      end else if (name == "expect" && fields == 5 && value == "state"
                   && (extra == "sleep" || extra == "idle" || extra == "precharge"
                       || extra == "run" || extra == "guard")) begin
        expect_value(value, extra);
      end else if (name == "expect" && fields == 5 && value == "ratio"
                   && (extra == "3/2" || extra == "1" || extra == "2/3" || extra == "1/2")) begin
        expect_value(value, extra);
      end else if (name == "expect" && fields == 5 && value == "rail"
                   && (extra == "vin" || extra == "vout" || extra == "none")) begin
        expect_value(value, extra);
      end else if (name == "expect" && fields == 5 && value == "sw"
                   && (extra == "none" || closed(extra) != '0)) begin
        expect_value(value, extra);
      end else
        bad_case(file, line_number, {"cannot read: ", line});
    end
    $fclose(fd);
    if (line_number == 0) bad_case(file, 0, "empty");
    if (!ended) bad_case(file, line_number, "no end line");

    // Sleep between cases
    en = 1'b0;
    base_cycle += (last_time + 999) / 1000 + 3;
    #(base_cycle * PERIOD - $realtime);
  endtask

  // Run every listed case
  initial begin
    string list;
    string file;
    int    fd;
    int    count;

    if (!$value$plusargs("cases=%s", list)) $fatal(1, "no +cases=LIST given, no figures printed");
    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "cannot open case list %s, no figures printed", list);
    count = 0;
    while ($fscanf(fd, "%s", file) == 1) begin
      run_case(file);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "case list %s is empty, no figures printed", list);

    $display("%0d cases, %0d checkpoints and expectations", count, checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
