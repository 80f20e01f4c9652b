`timescale 1ps/1fs

// vctrl comparators at vctrl_low_v and vctrl_high_v
module model_compare (
  input  real  vctrl,
  output logic vctrl_low,
  output logic vctrl_high
);
  import dubcp_model_params::*;

  function void compare();
    vctrl_low = vctrl < vctrl_low_v;
    vctrl_high = vctrl > vctrl_high_v;
  endfunction

  // vctrl may start at its final value, so the first comparison does not wait for a change
  initial begin
    vctrl_low = 1'b0;
    vctrl_high = 1'b0;
    wait (loaded);
    #0 compare();
  end

  always @(vctrl)
    if (loaded) compare();

endmodule
