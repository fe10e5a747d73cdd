module slake_tap_counter #(
  parameter int WIDTH = 12
) (
  input  logic             tap,
  input  logic             tap_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] tap_count
);

  // tap domain
  logic [WIDTH-1:0] binary_tap;
  logic [WIDTH-1:0] gray_tap;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary_tap + 1'b1;

  // the tap domain is released without a synchroniser. A torn first increment only offsets the
  // free-running count, which every window reads as a difference.
  always_ff @(posedge tap or negedge tap_rst_n) begin
    if (!tap_rst_n) begin
      binary_tap <= '0;
      gray_tap   <= '0;
    end else begin
      binary_tap <= binary_next;
      gray_tap   <= binary_next ^ (binary_next >> 1);
    end
  end

  // reference domain
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray_tap;
      gray_sync <= gray_meta;
    end
  end

  always_comb
    for (int i = 0; i < WIDTH; i++)
      binary_sync[i] = ^(gray_sync >> i);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      tap_count <= '0;
    else
      tap_count <= binary_sync;
  end

endmodule
