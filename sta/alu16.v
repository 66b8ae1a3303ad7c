// Combinational 16-bit ALU whose result drives a three-state bus, one enable a byte.
module alu16 (
  input  [15:0] a,
  input  [15:0] b,
  input  [3:0]  amount,           // shift distance
  input  [2:0]  operation,
  input  [1:0]  enable_n,         // bus enable of each byte, active low
  output [15:0] bus,
  output        carry,
  output        equal,
  output        less,
  output        zero
);

  localparam ADD      = 3'd0;
  localparam SUBTRACT = 3'd1;
  localparam AND      = 3'd2;
  localparam OR       = 3'd3;
  localparam XOR      = 3'd4;
  localparam SHIFT_L  = 3'd5;
  localparam SHIFT_R  = 3'd6;
  localparam LESS     = 3'd7;

  // ADDER AND SUBTRACTOR
  // Subtraction adds the complement of b with a carry in, so carry is the
  // inverted borrow.
  wire        subtract = operation == SUBTRACT;
  wire [15:0] addend   = subtract ? ~b : b;
  wire [16:0] total    = {1'b0, a} + {1'b0, addend} + {16'd0, subtract};

  // COMPARATOR
  // Both operands are compared as unsigned numbers.
  assign equal = a == b;
  assign less  = a < b;

  // SHIFTS
  wire [15:0] left  = a << amount;
  wire [15:0] right = a >> amount;

  // OPERATION SELECT
  reg [15:0] result;
  always @* begin
    case (operation)
      ADD, SUBTRACT: result = total[15:0];
      AND:           result = a & b;
      OR:            result = a | b;
      XOR:           result = a ^ b;
      SHIFT_L:       result = left;
      SHIFT_R:       result = right;
      default:       result = {15'd0, less};
    endcase
  end

  assign carry = total[16];
  assign zero  = result == 16'd0;

  // BUS DRIVERS
  assign bus[7:0]  = enable_n[0] ? 8'bz : result[7:0];
  assign bus[15:8] = enable_n[1] ? 8'bz : result[15:8];

endmodule
