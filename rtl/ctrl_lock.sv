// Lock detect over 64-cycle windows of fdiv edges, with the error summed since lock.
module ctrl_lock #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,        // loop released
  input  logic             ref_fault,  // either reference detector
  input  logic [WIDTH-1:0] count,
  output logic             lock
);

  logic [5:0]       cycle;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] error;
  logic [1:0]       good;
  logic [2:0]       sum, sum_next;     // signed, -1 to 1 while locked
  logic             error_small;

  assign error       = count - start - WIDTH'(64);
  assign error_small = (error == '0) || (error == WIDTH'(1)) || (error == '1);
  assign sum_next    = sum + error[2:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= '0;
      start <= '0;
      good  <= '0;
      sum   <= '0;
      lock  <= 1'b0;
    end else begin
      if (!run || ref_fault) begin
        cycle <= '0;
        start <= count;
        good  <= '0;
        sum   <= '0;
        lock  <= 1'b0;
      end else begin
        cycle <= cycle + 1'b1;
        if (cycle == 6'd63) begin
          start <= count;

          // ACQUIRE
          if (!lock) begin
            if (error == '0) begin
              good <= good + 1'b1;
              if (good == 2'd3) begin
                lock <= 1'b1;
                sum  <= '0;
              end
            end else begin
              good <= '0;
            end

          // HOLD
          // A loop held slightly off frequency reads windows of 63 or 64, so the errors are
          // summed and lock drops once the divider has slipped two edges.
          end else if (!error_small || sum_next == 3'd2 || sum_next == 3'b110) begin
            lock <= 1'b0;
            good <= '0;
          end else begin
            sum <= sum_next;
          end
        end
      end
    end

endmodule
