// =============================================================================
// krabalunfront.sv   real-number model of the front end
// =============================================================================

module krabalunfront (
  input  logic clk,
  input  logic reset,
  input  logic band,
  input  logic code0,
  input  logic code1,
  input  real  emf,
  output real  outp,
  output real  outn
);

  import "DPI-C" function real model_parameter(input string name);

  localparam real PI    = 3.14159265358979323846;
  localparam int  BANDS = 2;
  localparam int  CODES = 4;

  typedef struct {
    real b0;
    real a1;
    real a2;
  } biquad_t;

  // ---------------------------------------------------------------------------
  // Coefficients
  // ---------------------------------------------------------------------------

  // Second-order low pass g w0^2/(s^2 + s w0/q + w0^2) by the bilinear
  // transform, prewarped at f_warp. Its numerator is b0 (1 + 2/z + 1/z^2).
  function automatic biquad_t low_pass(real gain, real f_n, real q, real f_warp, real sample_hz);
    real     omega;
    real     norm;
    biquad_t section;
    omega      = $tan(PI * f_warp / sample_hz) * f_n / f_warp;
    norm       = 1.0 + omega / q + omega * omega;
    section.b0 = gain * omega * omega / norm;
    section.a1 = 2.0 * (omega * omega - 1.0) / norm;
    section.a2 = (1.0 - omega / q + omega * omega) / norm;
    return section;
  endfunction

  // The first band's names carry no tag and the high band's carry _hb,
  // as in tank_q_code2 and tank_q_hb_code2. The tag is added by an if,
  // because Verilator pads a ternary of string literals with spaces.
  function automatic real per_code(string name, int path, int code);
    string key = name;
    if (path != 0)
      key = {name, "_hb"};
    return model_parameter($sformatf("%s_code%0d", key, code));
  endfunction

  real  tank_b0[BANDS][CODES];
  real  tank_a1[BANDS][CODES];
  real  tank_a2[BANDS][CODES];
  real  lna_b0 [BANDS][CODES];
  real  lna_a1 [BANDS][CODES];
  real  lna_a2 [BANDS][CODES];
  real  cubic  [BANDS][CODES];
  real  fifth  [BANDS][CODES];
  real  sigma  [BANDS][CODES];
  real  balun_a[BANDS][CODES];
  real  balun_b[BANDS][CODES];
  logic noise_on;

  // ---------------------------------------------------------------------------
  // Noise source
  // ---------------------------------------------------------------------------

  function automatic logic [63:0] xorshift(logic [63:0] state);
    logic [63:0] next;
    next = state ^ (state << 13);
    next = next ^ (next >> 7);
    return next ^ (next << 17);
  endfunction

  // uniform in (0, 1] from 53 random bits
  function automatic real uniform(logic [52:0] bits);
    return (real'(bits) + 1.0) / 9007199254740992.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Datapath
  // ---------------------------------------------------------------------------

  logic [63:0] random;
  real         tank_s1;
  real         tank_s2;
  real         lna_s1;
  real         lna_s2;
  real         diff_last;

  // One rising edge of clk is one sample of the EMF. The parameters are read
  // from the testbench's store while reset is asserted, so that one build
  // serves every corner.
  always_ff @(posedge clk) begin
    if (reset) begin
      automatic real sample_hz = model_parameter("sample_hz");
      automatic real switch_on = model_parameter("noise_on");

      if (!(sample_hz > 0.0))
        $fatal(1, "sample_hz must be positive");
      if (switch_on != 0.0 && switch_on != 1.0)
        $fatal(1, "noise_on must be 0 or 1");

      for (int path = 0; path < BANDS; path++)
        for (int code = 0; code < CODES; code++) begin
          automatic real     f0       = per_code("tank_f0_hz", path, code);
          automatic biquad_t passive  = low_pass(per_code("tank_gain", path, code), f0,
                                                 per_code("tank_q", path, code), f0, sample_hz);
          automatic biquad_t active   = low_pass(per_code("lna_gain", path, code), per_code("lna_fn_hz", path, code),
                                                 per_code("lna_q", path, code), f0, sample_hz);
          automatic real     ratio    = 10.0 ** (per_code("balun_gain_db", path, code) / 20.0);
          automatic real     phase    = per_code("balun_phase_deg", path, code) * PI / 180.0;
          automatic real     theta    = 2.0 * PI * per_code("balun_hz", path, code) / sample_hz;
          automatic real     spread   = 1.0 + 2.0 * ratio * $cos(phase) + ratio * ratio;
          automatic real     share_re = ratio * (ratio + $cos(phase)) / spread;
          automatic real     share_im = ratio * $sin(phase) / spread;

          if (!(f0 > 0.0 && f0 < sample_hz / 2.0))
            $fatal(1, "tank_f0_hz of path %0d, code %0d lies outside 0 to half the sample rate", path, code);

          tank_b0[path][code] <= passive.b0;
          tank_a1[path][code] <= passive.a1;
          tank_a2[path][code] <= passive.a2;
          lna_b0[path][code]  <= active.b0;
          lna_a1[path][code]  <= active.a1;
          lna_a2[path][code]  <= active.a2;
          cubic[path][code]   <= per_code("a3_per_v2", path, code);
          fifth[path][code]   <= per_code("a5_per_v4", path, code);
          sigma[path][code]   <= per_code("noise_v_rthz", path, code) * $sqrt(sample_hz / 2.0);

          // OUTP takes share = r/(1 + r) of the difference and OUTN the rest,
          // r = OUTP/(-OUTN), through a + b/z, exact at balun_hz
          balun_b[path][code] <= -share_im / $sin(theta);
          balun_a[path][code] <= share_re + share_im * $cos(theta) / $sin(theta);
        end

      noise_on  <= switch_on == 1.0;
      random    <= 64'(longint'(model_parameter("noise_seed"))) ^ 64'h9e3779b97f4a7c15;
      tank_s1   <= 0.0;
      tank_s2   <= 0.0;
      lna_s1    <= 0.0;
      lna_s2    <= 0.0;
      diff_last <= 0.0;
      outp      <= 0.0;
      outn      <= 0.0;
    end else begin
      automatic logic [1:0]  code   = {code1, code0};
      automatic logic [63:0] first  = xorshift(random);
      automatic logic [63:0] second = xorshift(first);
      automatic real         radius = $sqrt(-2.0 * $ln(uniform(first[63:11])));
      automatic real         angle  = 2.0 * PI * uniform(second[63:11]);
      automatic real         source;
      automatic real         rfin;
      automatic real         core;
      automatic real         diff;

      // source-referred noise, Box-Muller
      source = emf + (noise_on ? sigma[band][code] * radius * $cos(angle) : 0.0);

      // tank, EMF to RFIN or RFIN_HB
      rfin    = tank_b0[band][code] * source + tank_s1;
      tank_s1 <= 2.0 * tank_b0[band][code] * source - tank_a1[band][code] * rfin + tank_s2;
      tank_s2 <= tank_b0[band][code] * source - tank_a2[band][code] * rfin;

      // odd-order distortion at the tank's output
      core = rfin + cubic[band][code] * rfin ** 3 + fifth[band][code] * rfin ** 5;

      // LNA, tank to differential output
      diff   = lna_b0[band][code] * core + lna_s1;
      lna_s1 <= 2.0 * lna_b0[band][code] * core - lna_a1[band][code] * diff + lna_s2;
      lna_s2 <= lna_b0[band][code] * core - lna_a2[band][code] * diff;

      // balun split, signal only without the output bias
      outp      <= balun_a[band][code] * diff + balun_b[band][code] * diff_last;
      outn      <= -((1.0 - balun_a[band][code]) * diff - balun_b[band][code] * diff_last);
      diff_last <= diff;
      random    <= second;
    end
  end

endmodule
