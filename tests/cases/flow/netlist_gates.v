module pg_logic (BOD_OK,
    PG,
    SU_ACTIVE);
 input BOD_OK;
 output PG;
 input SU_ACTIVE;

 wire _0_;
 wire \mid[1] ;

 // cells out of order, as write_verilog may give them
 sg13g2_inv_1 _2_ (.Y(\mid[1] ),
    .A(BOD_OK));
 (* keep *) sg13g2_nor2_1 _1_ (.A(SU_ACTIVE),
    .B(\mid[1] ),
    .Y(PG));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
