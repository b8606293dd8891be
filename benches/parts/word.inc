* ============================================================================
* word.inc   WORD[15:0] in four steps through a real source impedance
* ============================================================================
* Needs .param vddd, tback, tfrac, tstep, word_back, word_frac, word_low and
* word_high. The word is word_back until tback, word_frac until tfrac,
* word_low until tstep and word_high after it, with 100 ps edges.

vw0   w0_src  0 pwl(0 {vddd*(floor(word_back/1) - 2*floor(word_back/2))} {tback} {vddd*(floor(word_back/1) - 2*floor(word_back/2))}
+ {tback+100p} {vddd*(floor(word_frac/1) - 2*floor(word_frac/2))} {tfrac} {vddd*(floor(word_frac/1) - 2*floor(word_frac/2))}
+ {tfrac+100p} {vddd*(floor(word_low/1) - 2*floor(word_low/2))} {tstep} {vddd*(floor(word_low/1) - 2*floor(word_low/2))}
+ {tstep+100p} {vddd*(floor(word_high/1) - 2*floor(word_high/2))})
rw0   w0_src  word0 50
vw1   w1_src  0 pwl(0 {vddd*(floor(word_back/2) - 2*floor(word_back/4))} {tback} {vddd*(floor(word_back/2) - 2*floor(word_back/4))}
+ {tback+100p} {vddd*(floor(word_frac/2) - 2*floor(word_frac/4))} {tfrac} {vddd*(floor(word_frac/2) - 2*floor(word_frac/4))}
+ {tfrac+100p} {vddd*(floor(word_low/2) - 2*floor(word_low/4))} {tstep} {vddd*(floor(word_low/2) - 2*floor(word_low/4))}
+ {tstep+100p} {vddd*(floor(word_high/2) - 2*floor(word_high/4))})
rw1   w1_src  word1 50
vw2   w2_src  0 pwl(0 {vddd*(floor(word_back/4) - 2*floor(word_back/8))} {tback} {vddd*(floor(word_back/4) - 2*floor(word_back/8))}
+ {tback+100p} {vddd*(floor(word_frac/4) - 2*floor(word_frac/8))} {tfrac} {vddd*(floor(word_frac/4) - 2*floor(word_frac/8))}
+ {tfrac+100p} {vddd*(floor(word_low/4) - 2*floor(word_low/8))} {tstep} {vddd*(floor(word_low/4) - 2*floor(word_low/8))}
+ {tstep+100p} {vddd*(floor(word_high/4) - 2*floor(word_high/8))})
rw2   w2_src  word2 50
vw3   w3_src  0 pwl(0 {vddd*(floor(word_back/8) - 2*floor(word_back/16))} {tback} {vddd*(floor(word_back/8) - 2*floor(word_back/16))}
+ {tback+100p} {vddd*(floor(word_frac/8) - 2*floor(word_frac/16))} {tfrac} {vddd*(floor(word_frac/8) - 2*floor(word_frac/16))}
+ {tfrac+100p} {vddd*(floor(word_low/8) - 2*floor(word_low/16))} {tstep} {vddd*(floor(word_low/8) - 2*floor(word_low/16))}
+ {tstep+100p} {vddd*(floor(word_high/8) - 2*floor(word_high/16))})
rw3   w3_src  word3 50
vw4   w4_src  0 pwl(0 {vddd*(floor(word_back/16) - 2*floor(word_back/32))} {tback} {vddd*(floor(word_back/16) - 2*floor(word_back/32))}
+ {tback+100p} {vddd*(floor(word_frac/16) - 2*floor(word_frac/32))} {tfrac} {vddd*(floor(word_frac/16) - 2*floor(word_frac/32))}
+ {tfrac+100p} {vddd*(floor(word_low/16) - 2*floor(word_low/32))} {tstep} {vddd*(floor(word_low/16) - 2*floor(word_low/32))}
+ {tstep+100p} {vddd*(floor(word_high/16) - 2*floor(word_high/32))})
rw4   w4_src  word4 50
vw5   w5_src  0 pwl(0 {vddd*(floor(word_back/32) - 2*floor(word_back/64))} {tback} {vddd*(floor(word_back/32) - 2*floor(word_back/64))}
+ {tback+100p} {vddd*(floor(word_frac/32) - 2*floor(word_frac/64))} {tfrac} {vddd*(floor(word_frac/32) - 2*floor(word_frac/64))}
+ {tfrac+100p} {vddd*(floor(word_low/32) - 2*floor(word_low/64))} {tstep} {vddd*(floor(word_low/32) - 2*floor(word_low/64))}
+ {tstep+100p} {vddd*(floor(word_high/32) - 2*floor(word_high/64))})
rw5   w5_src  word5 50
vw6   w6_src  0 pwl(0 {vddd*(floor(word_back/64) - 2*floor(word_back/128))} {tback} {vddd*(floor(word_back/64) - 2*floor(word_back/128))}
+ {tback+100p} {vddd*(floor(word_frac/64) - 2*floor(word_frac/128))} {tfrac} {vddd*(floor(word_frac/64) - 2*floor(word_frac/128))}
+ {tfrac+100p} {vddd*(floor(word_low/64) - 2*floor(word_low/128))} {tstep} {vddd*(floor(word_low/64) - 2*floor(word_low/128))}
+ {tstep+100p} {vddd*(floor(word_high/64) - 2*floor(word_high/128))})
rw6   w6_src  word6 50
vw7   w7_src  0 pwl(0 {vddd*(floor(word_back/128) - 2*floor(word_back/256))} {tback} {vddd*(floor(word_back/128) - 2*floor(word_back/256))}
+ {tback+100p} {vddd*(floor(word_frac/128) - 2*floor(word_frac/256))} {tfrac} {vddd*(floor(word_frac/128) - 2*floor(word_frac/256))}
+ {tfrac+100p} {vddd*(floor(word_low/128) - 2*floor(word_low/256))} {tstep} {vddd*(floor(word_low/128) - 2*floor(word_low/256))}
+ {tstep+100p} {vddd*(floor(word_high/128) - 2*floor(word_high/256))})
rw7   w7_src  word7 50
vw8   w8_src  0 pwl(0 {vddd*(floor(word_back/256) - 2*floor(word_back/512))} {tback} {vddd*(floor(word_back/256) - 2*floor(word_back/512))}
+ {tback+100p} {vddd*(floor(word_frac/256) - 2*floor(word_frac/512))} {tfrac} {vddd*(floor(word_frac/256) - 2*floor(word_frac/512))}
+ {tfrac+100p} {vddd*(floor(word_low/256) - 2*floor(word_low/512))} {tstep} {vddd*(floor(word_low/256) - 2*floor(word_low/512))}
+ {tstep+100p} {vddd*(floor(word_high/256) - 2*floor(word_high/512))})
rw8   w8_src  word8 50
vw9   w9_src  0 pwl(0 {vddd*(floor(word_back/512) - 2*floor(word_back/1024))} {tback} {vddd*(floor(word_back/512) - 2*floor(word_back/1024))}
+ {tback+100p} {vddd*(floor(word_frac/512) - 2*floor(word_frac/1024))} {tfrac} {vddd*(floor(word_frac/512) - 2*floor(word_frac/1024))}
+ {tfrac+100p} {vddd*(floor(word_low/512) - 2*floor(word_low/1024))} {tstep} {vddd*(floor(word_low/512) - 2*floor(word_low/1024))}
+ {tstep+100p} {vddd*(floor(word_high/512) - 2*floor(word_high/1024))})
rw9   w9_src  word9 50
vw10  w10_src 0 pwl(0 {vddd*(floor(word_back/1024) - 2*floor(word_back/2048))} {tback} {vddd*(floor(word_back/1024) - 2*floor(word_back/2048))}
+ {tback+100p} {vddd*(floor(word_frac/1024) - 2*floor(word_frac/2048))} {tfrac} {vddd*(floor(word_frac/1024) - 2*floor(word_frac/2048))}
+ {tfrac+100p} {vddd*(floor(word_low/1024) - 2*floor(word_low/2048))} {tstep} {vddd*(floor(word_low/1024) - 2*floor(word_low/2048))}
+ {tstep+100p} {vddd*(floor(word_high/1024) - 2*floor(word_high/2048))})
rw10  w10_src word10 50
vw11  w11_src 0 pwl(0 {vddd*(floor(word_back/2048) - 2*floor(word_back/4096))} {tback} {vddd*(floor(word_back/2048) - 2*floor(word_back/4096))}
+ {tback+100p} {vddd*(floor(word_frac/2048) - 2*floor(word_frac/4096))} {tfrac} {vddd*(floor(word_frac/2048) - 2*floor(word_frac/4096))}
+ {tfrac+100p} {vddd*(floor(word_low/2048) - 2*floor(word_low/4096))} {tstep} {vddd*(floor(word_low/2048) - 2*floor(word_low/4096))}
+ {tstep+100p} {vddd*(floor(word_high/2048) - 2*floor(word_high/4096))})
rw11  w11_src word11 50
vw12  w12_src 0 pwl(0 {vddd*(floor(word_back/4096) - 2*floor(word_back/8192))} {tback} {vddd*(floor(word_back/4096) - 2*floor(word_back/8192))}
+ {tback+100p} {vddd*(floor(word_frac/4096) - 2*floor(word_frac/8192))} {tfrac} {vddd*(floor(word_frac/4096) - 2*floor(word_frac/8192))}
+ {tfrac+100p} {vddd*(floor(word_low/4096) - 2*floor(word_low/8192))} {tstep} {vddd*(floor(word_low/4096) - 2*floor(word_low/8192))}
+ {tstep+100p} {vddd*(floor(word_high/4096) - 2*floor(word_high/8192))})
rw12  w12_src word12 50
vw13  w13_src 0 pwl(0 {vddd*(floor(word_back/8192) - 2*floor(word_back/16384))} {tback} {vddd*(floor(word_back/8192) - 2*floor(word_back/16384))}
+ {tback+100p} {vddd*(floor(word_frac/8192) - 2*floor(word_frac/16384))} {tfrac} {vddd*(floor(word_frac/8192) - 2*floor(word_frac/16384))}
+ {tfrac+100p} {vddd*(floor(word_low/8192) - 2*floor(word_low/16384))} {tstep} {vddd*(floor(word_low/8192) - 2*floor(word_low/16384))}
+ {tstep+100p} {vddd*(floor(word_high/8192) - 2*floor(word_high/16384))})
rw13  w13_src word13 50
vw14  w14_src 0 pwl(0 {vddd*(floor(word_back/16384) - 2*floor(word_back/32768))} {tback} {vddd*(floor(word_back/16384) - 2*floor(word_back/32768))}
+ {tback+100p} {vddd*(floor(word_frac/16384) - 2*floor(word_frac/32768))} {tfrac} {vddd*(floor(word_frac/16384) - 2*floor(word_frac/32768))}
+ {tfrac+100p} {vddd*(floor(word_low/16384) - 2*floor(word_low/32768))} {tstep} {vddd*(floor(word_low/16384) - 2*floor(word_low/32768))}
+ {tstep+100p} {vddd*(floor(word_high/16384) - 2*floor(word_high/32768))})
rw14  w14_src word14 50
vw15  w15_src 0 pwl(0 {vddd*(floor(word_back/32768) - 2*floor(word_back/65536))} {tback} {vddd*(floor(word_back/32768) - 2*floor(word_back/65536))}
+ {tback+100p} {vddd*(floor(word_frac/32768) - 2*floor(word_frac/65536))} {tfrac} {vddd*(floor(word_frac/32768) - 2*floor(word_frac/65536))}
+ {tfrac+100p} {vddd*(floor(word_low/32768) - 2*floor(word_low/65536))} {tstep} {vddd*(floor(word_low/32768) - 2*floor(word_low/65536))}
+ {tstep+100p} {vddd*(floor(word_high/32768) - 2*floor(word_high/65536))})
rw15  w15_src word15 50
