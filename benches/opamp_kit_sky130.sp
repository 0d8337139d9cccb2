* SKY130 lines of the op-amp decks: none are needed
