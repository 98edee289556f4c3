# Design file that tries to start a program

exec touch unsafe-was-here
set design {cell tia}
