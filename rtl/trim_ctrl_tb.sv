`timescale 1ns / 1ps

module trim_ctrl_tb;

  logic        en;
  logic [4:0]  trim;
  logic [31:0] tap;

  int failures = 0;
  int checks = 0;

  trim_ctrl dut (.en(en), .trim(trim), .tap(tap));

  function automatic logic [31:0] expected(logic enable, logic [4:0] code);
    logic [31:0] onehot;
    onehot = '0;
    if (enable) onehot[code] = 1'b1;
    return onehot;
  endfunction

  task automatic check(string label);
    checks++;
    if ($isunknown(tap)) begin
      failures++;
      $display("FAIL %s: en=%b trim=%0d tap=%b has x or z", label, en, trim, tap);
    end else if (tap !== expected(en, trim)) begin
      failures++;
      $display("FAIL %s: en=%b trim=%0d tap=%h, expected %h", label, en, trim, tap, expected(en, trim));
    end else if ($countones(tap) != (en ? 1 : 0)) begin
      failures++;
      $display("FAIL %s: en=%b trim=%0d tap=%h has %0d taps closed", label, en, trim, tap, $countones(tap));
    end
  endtask

  task automatic apply(logic enable, logic [4:0] code, string label);
    en = enable;
    trim = code;
    #10;
    check(label);
  endtask

  logic [4:0] edge_codes [7] = '{5'd0, 5'd1, 5'd15, 5'd16, 5'd17, 5'd30, 5'd31};

  initial begin
    // every code, enabled and powered down
    for (int code = 0; code < 32; code++) begin
      apply(1'b1, code[4:0], "enabled");
      apply(1'b0, code[4:0], "powered down");
    end

    // enable edges in both directions, trim held
    foreach (edge_codes[i]) begin
      apply(1'b0, edge_codes[i], "before rise");
      apply(1'b1, edge_codes[i], "after rise");
      apply(1'b0, edge_codes[i], "after fall");
      apply(1'b1, edge_codes[i], "after second rise");
    end

    // code steps while enabled and while powered down
    for (int code = 0; code < 32; code++) begin
      apply(1'b1, code[4:0], "step enabled");
      apply(1'b1, ~code[4:0], "step to complement");
    end
    for (int code = 0; code < 32; code++) apply(1'b0, code[4:0], "step powered down");

    // untrimmed default
    apply(1'b1, 5'b10000, "default");
    if (tap !== 32'h0001_0000) begin
      failures++;
      $display("FAIL default: tap=%h, expected tap16 alone", tap);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
