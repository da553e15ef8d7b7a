cenmir gain with its charge written another way
.param icharge=half tcharge=32n
iph pd 0 pwl(0 0 110n 0 110.5n {icharge} {110n+tcharge} {icharge} {110.5n+tcharge} 0)
