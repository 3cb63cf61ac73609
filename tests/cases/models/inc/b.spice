.param pb=2
