from karif.figures import bias_startup, main

main(bias_startup, "bias_startup_op.txt", "bias_startup.txt")
