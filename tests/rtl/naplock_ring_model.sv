`timescale 1ps/1ps

// Behavioural ring, divider and detector around naplock_logic. The ring runs
// at f_band0 / BAND_RATIO^band x (1 - code_gain (code - 512)) + offset, so it
// slows as band and code rise. A testbench may change f_band0, code_gain and
// offset at any time. Time advances in 10 ps steps. At each REF edge (CKR's
// rising edge) the taps are sampled with a little jitter and, with injection
// on, the phase is pulled toward the nearer of the two lock points, LOCK_PHASE
// and half a period later, by a clipped phase-transfer curve. The default puts
// them on tap boundaries 3 and 0, where the product's FTL target expects SMP.
// The taps are read sd_step periods later for each SD code above 32, plus
// sampler_offset. S follows 100 ps after CKR's falling edge. DIV toggles
// every N/2 ring periods.
module naplock_ring_model #(
  parameter real F_BAND0    = 11.6e9,
  parameter real BAND_RATIO = 1.04,
  parameter real CODE_GAIN  = 1.0e-4,
  parameter real BETA       = 0.8,
  parameter real PTC_PEAK   = 0.1,
  parameter real JITTER     = 0.004,
  parameter real LOCK_PHASE = 3.0 / 6.0
) (
  input  logic       ckr,
  input  logic [4:0] band,
  input  logic [9:0] code,
  input  logic [4:0] nsel,
  input  logic       inj_en,
  input  logic [5:0] sd,
  output logic [2:0] s,
  output logic       div
);

  localparam real STEP_PS = 10.0;

  real f_band0 = F_BAND0;
  real code_gain = CODE_GAIN;
  real phase = 0.0;
  real div_phase = 0.0;
  real offset = 0.0;
  real sd_step = 1.0e-12 * 6.4e9;
  real sampler_offset = 0.0;
  real sampled = 0.0;
  real frequency;
  int  seed = 7;
  logic [2:0] s_next = 3'b011;

  initial begin
    s = 3'b011;
    div = 1'b0;
  end

  function automatic real ring_frequency(input logic [4:0] b, input logic [9:0] c);
    ring_frequency = f_band0 / (BAND_RATIO ** b) * (1.0 - code_gain * (real'(c) - 512.0)) + offset;
  endfunction

  // sextant k as {S2, S1, S0}
  function automatic logic [2:0] sextant_code(input int k);
    case (k)
      0: sextant_code = 3'b011;
      1: sextant_code = 3'b001;
      2: sextant_code = 3'b101;
      3: sextant_code = 3'b100;
      4: sextant_code = 3'b110;
      default: sextant_code = 3'b010;
    endcase
  endfunction

  // roughly normal, from four uniform draws
  function automatic real noise();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 4; i++)
      sum += real'($urandom(seed) % 10000) / 10000.0 - 0.5;
    seed = seed + 1;
    noise = sum * 1.732;
  endfunction

  always begin
    #(STEP_PS);
    frequency = ring_frequency(band, code);
    phase     = phase + frequency * STEP_PS * 1.0e-12;
    div_phase = div_phase + frequency * STEP_PS * 1.0e-12;
    if (div_phase >= real'(nsel) / 2.0) begin
      div_phase = div_phase - real'(nsel) / 2.0;
      div = ~div;
    end
  end

  always @(posedge ckr) begin
    real fraction;
    real error;
    real correction;

    fraction = phase - $floor(phase);
    sampled  = fraction + sd_step * (real'(sd) - 32.0) + sampler_offset + JITTER * noise();
    sampled  = sampled - $floor(sampled);
    s_next   = sextant_code(int'($floor(sampled * 6.0)) % 6);
    if (inj_en) begin
      // distance to the nearer lock point, in periods, within +-1/4
      error = (fraction - LOCK_PHASE) * 2.0;
      error = (error - $floor(error + 0.5)) / 2.0;
      correction = -BETA * error;
      if (correction > PTC_PEAK)
        correction = PTC_PEAK;
      if (correction < -PTC_PEAK)
        correction = -PTC_PEAK;
      phase = phase + correction;
      div_phase = div_phase + correction;
    end
  end

  always @(negedge ckr) begin
    #100 s = s_next;
  end

endmodule
