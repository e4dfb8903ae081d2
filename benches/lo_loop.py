from karif.figures import loop_margin, main

main(loop_margin, "lo_loop.txt")
