# Passive rows of the proving case

# Pick the row by PASSIVE_ROW, and run with LEAF_PARAMS naming this file
set cell $::env(PASSIVE_ROW)
set guard vss
set span 0
switch -- $cell {
    compensation {
        set devices mim/18.83/18.83/z1/outp,mim/18.83/18.83/z2/outn,generic/0.5/20.57/d1/z1,generic/0.5/20.57/d2/z2
        set top z1,z2,d1,d2
        set bottom outp,outn,z1,z2
    }
    sense {
        set devices xhigh/0.35/27.18/outp/cms,xhigh/0.35/27.18/outn/cms,mim/7.08/7.08/cms/outp,mim/7.08/7.08/cms/outn
        set top outp,outn,cms
        set bottom cms,outp,outn
    }
    bias_resistor {
        set devices xhigh/0.35/1.83/vdd/br
        set top vdd
        set bottom br
    }
    default {
        error "no passive row named $cell"
    }
}
