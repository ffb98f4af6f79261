* a header without the kit's models, for decks that hold no kit device
.option seed=1
.temp 27
