// A two-input multiplexer UDP whose fourth row lacks the S column, for the logic reader's tests.
primitive dolem_udp_mux (X, A0, A1, S);
    output X;
    input A0;
    input A1;
    input S;

    table
     //  A0  A1  S  :  X
         0   0   ?  :  0   ;
         1   1   ?  :  1   ;
         0   ?   0  :  0   ;
         1   ?      :  1   ;
         ?   0   1  :  0   ;
         ?   1   1  :  1   ;
    endtable
endprimitive
