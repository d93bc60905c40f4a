# bidquadmixer signoff tools
