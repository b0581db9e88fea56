// A transparent-high latch: dfflibmap must map it to the set's
// inputisolatch_1 (D, SLEEP_B as the enable).
module latch1 (input d, input en, output reg q);
  always @* if (en) q = d;
endmodule
