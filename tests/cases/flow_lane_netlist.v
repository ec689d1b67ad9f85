module lane (tx_clock, rx_clock, tx_word_clock, rx_word_clock);
  input tx_clock;
  input rx_clock;
  output tx_word_clock;
  output rx_word_clock;
  wire _0000_;
  wire _0001_;

  DFFASRHQNx1_ASAP7_75t_R \receive.beat[1]$_DFF_PN0_  (
    .CLK(rx_clock),
    .QN(_0000_)
  );
  NOR2x1_ASAP7_75t_R _4235_ (
    .A(_0000_),
    .Y(rx_word_clock)
  );
  DFFASRHQNx1_ASAP7_75t_R \transmit.beat[1]$_DFF_PN0_  (
    .CLK(tx_clock),
    .QN(_0001_)
  );
  NOR2x1_ASAP7_75t_R _4293_ (
    .A(_0001_),
    .Y(tx_word_clock)
  );
endmodule
