`timescale 1ns/1ps

module cal_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_req,
  input  logic       manual,
  input  logic [4:0] code_in,
  input  logic       decision,
  output logic [4:0] code,
  output logic       half,
  output logic       strobe,
  output logic       hold,
  output logic       done,
  output logic       err
);

  localparam logic [4:0] RESET_CODE = 5'd13;
  localparam logic [4:0] LOWEST = 5'd0;
  localparam logic [4:0] HIGHEST = 5'd31;

  typedef enum logic [1:0] {START, SEARCH, IDLE} state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [2:0] request_sync;
  logic [1:0] manual_sync;
  logic [2:0] bit_index;
  logic [2:0] cycle;
  logic [4:0] saved;
  logic [4:0] result;
  logic reset_n;
  logic request;
  logic manual_mode;

  // reset released on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  // They run on the raw reset, so manual is already valid on the first edge after release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request_sync <= 3'b000;
      manual_sync <= 2'b00;
    end else begin
      request_sync <= {request_sync[1:0], cal_req};
      manual_sync <= {manual_sync[0], manual};
    end

  assign request = request_sync[1] & ~request_sync[2];
  assign manual_mode = manual_sync[1];

  // trial code with the bit under test decided
  always_comb begin
    result = code;
    if (!decision) result[bit_index] = 1'b0;
  end

  // search
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      code <= RESET_CODE;
      saved <= RESET_CODE;
      half <= 1'b1;
      strobe <= 1'b0;
      hold <= 1'b1;
      done <= 1'b0;
      err <= 1'b0;
      bit_index <= 3'd4;
      cycle <= 3'd0;
    end else if (manual_mode) begin
      state <= IDLE;
      code <= code_in;
      half <= 1'b1;
      strobe <= 1'b0;
      hold <= 1'b0;
      done <= 1'b1;
      err <= 1'b0;
    end else begin
      case (state)
        START, IDLE:
          if (state == START || request) begin
            state <= SEARCH;
            saved <= code;
            code <= 5'b10000;
            half <= 1'b0;
            hold <= 1'b1;
            done <= 1'b0;
            err <= 1'b0;
            bit_index <= 3'd4;
            cycle <= 3'd0;
          end

        SEARCH: begin
          cycle <= cycle + 3'd1;
          strobe <= (cycle == 3'd6);
          if (cycle == 3'd7) begin
            if (bit_index == 3'd0) begin
              state <= IDLE;
              half <= 1'b1;
              hold <= 1'b0;
              done <= 1'b1;
              if (result == LOWEST || result == HIGHEST) begin
                code <= saved;
                err <= 1'b1;
              end else begin
                code <= result;
              end
            end else begin
              code <= result | (5'b00001 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
