# swing-port cell generators
