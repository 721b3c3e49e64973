`timescale 1ns/1ps

module tracking_filter (
  input  logic               rst_n,
  input  logic               ckr,
  input  logic               run,
  input  logic               clear,
  input  logic               load,
  input  logic signed [31:0] load_integral,
  input  logic signed [12:0] shift,
  input  logic [3:0]         alpha,
  input  logic [3:0]         rho_shift,
  input  logic [1:0]         lambda,
  input  logic signed [15:0] phase_error,
  input  logic [15:0]        regt,
  output logic [5:0]         trk
);

  // states Q8.20, regt Q10.6, integral Q8.24 in trk codes, shift Q6.6 in trk codes
  localparam int STATE_WIDTH       = 28;
  localparam int PRODUCT_WIDTH     = 45;
  localparam int PRODUCT_FRACTION  = 26;
  localparam int INTEGRAL_WIDTH    = 32;
  localparam int INTEGRAL_FRACTION = 24;
  localparam int SUM_WIDTH         = 48;
  localparam int ALPHA_DROP        = PRODUCT_FRACTION + 5 - INTEGRAL_FRACTION;

  localparam logic signed [SUM_WIDTH-1:0] INTEGRAL_LOW  = '0;
  localparam logic signed [SUM_WIDTH-1:0] INTEGRAL_HIGH = SUM_WIDTH'(63) <<< INTEGRAL_FRACTION;
  localparam logic signed [SUM_WIDTH-1:0] CODE_HALF     = SUM_WIDTH'(1) <<< (INTEGRAL_FRACTION - 1);

  typedef logic signed [STATE_WIDTH-1:0] state_t;

  state_t y1, y2, y3, y4;
  state_t x, y1_next, y2_next, y3_next, y4_next;
  logic signed [INTEGRAL_WIDTH-1:0] integral;
  logic signed [INTEGRAL_WIDTH-1:0] integral_next;
  logic signed [PRODUCT_WIDTH-1:0]  product;
  logic signed [SUM_WIDTH-1:0]      integral_step;
  logic signed [SUM_WIDTH-1:0]      integral_sum;
  logic signed [SUM_WIDTH-1:0]      proportional;
  logic signed [SUM_WIDTH-1:0]      total;
  logic signed [SUM_WIDTH-1:0]      code;
  logic signed [SUM_WIDTH+3:0]      alpha_scaled;
  logic [5:0]                       rho_drop;
  logic [5:0]                       trk_next;

  // y + lambda (target - y), lambda = (code + 1) / 4, rounded half up
  function automatic state_t smooth(input state_t state, input state_t target, input logic [1:0] weight);
    logic signed [STATE_WIDTH+8:0] delta;
    logic signed [STATE_WIDTH+8:0] scaled;
    delta  = (STATE_WIDTH + 9)'(target) - (STATE_WIDTH + 9)'(state);
    scaled = delta * (STATE_WIDTH + 9)'({1'b0, weight} + 3'd1) + (STATE_WIDTH + 9)'(2);
    return state + STATE_WIDTH'(scaled >>> 2);
  endfunction

  assign x = {phase_error, 12'h000};

  assign y1_next = clear ? '0 : smooth(y1, x, lambda);
  assign y2_next = clear ? '0 : smooth(y2, y1_next, lambda);
  assign y3_next = clear ? '0 : smooth(y3, y2_next, lambda);
  assign y4_next = clear ? '0 : smooth(y4, y3_next, lambda);

  // the product reads the registered last stage, a pipeline cut that adds one cycle of loop latency
  assign product = $signed({1'b0, regt}) * y4;

  // proportional alpha / 32, integral 2^-rho_shift, each rounded half up
  assign rho_drop      = 6'(PRODUCT_FRACTION - INTEGRAL_FRACTION) + 6'(rho_shift);
  assign integral_step = SUM_WIDTH'(((SUM_WIDTH + 4)'(product) + ((SUM_WIDTH + 4)'(1) <<< (rho_drop - 6'd1)))
                                   >>> rho_drop);
  assign alpha_scaled  = (SUM_WIDTH + 4)'(product) * (SUM_WIDTH + 4)'({1'b0, alpha})
                       + ((SUM_WIDTH + 4)'(1) <<< (ALPHA_DROP - 1));
  assign proportional  = SUM_WIDTH'(alpha_scaled >>> ALPHA_DROP);

  // the integral stays within the code range to avoid wind-up; a re-centring shift moves it with acq
  always_comb begin
    integral_sum = SUM_WIDTH'(integral) + integral_step
                 - (SUM_WIDTH'(shift) <<< (INTEGRAL_FRACTION - 6));
    if (integral_sum < INTEGRAL_LOW)
      integral_next = INTEGRAL_WIDTH'(INTEGRAL_LOW);
    else if (integral_sum > INTEGRAL_HIGH)
      integral_next = INTEGRAL_WIDTH'(INTEGRAL_HIGH);
    else
      integral_next = INTEGRAL_WIDTH'(integral_sum);
  end

  always_comb begin
    total = SUM_WIDTH'(integral_next) + proportional;
    code  = (total + CODE_HALF) >>> INTEGRAL_FRACTION;
    if (code < 0)
      trk_next = 6'd0;
    else if (code > 63)
      trk_next = 6'd63;
    else
      trk_next = 6'(code);
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      y1       <= '0;
      y2       <= '0;
      y3       <= '0;
      y4       <= '0;
      integral <= INTEGRAL_WIDTH'(32) <<< INTEGRAL_FRACTION;
      trk      <= 6'd32;
    end else if (load) begin
      y1       <= '0;
      y2       <= '0;
      y3       <= '0;
      y4       <= '0;
      integral <= load_integral;
      trk      <= 6'((load_integral + (INTEGRAL_WIDTH'(1) <<< (INTEGRAL_FRACTION - 1))) >>> INTEGRAL_FRACTION);
    end else if (run) begin
      y1       <= y1_next;
      y2       <= y2_next;
      y3       <= y3_next;
      y4       <= y4_next;
      integral <= integral_next;
      trk      <= trk_next;
    end

endmodule
