from karif.figures import loop_margin, main

main(loop_margin, "vcm_loop.txt")
