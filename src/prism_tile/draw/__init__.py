"""klayout.db drawing shared by every primitive. Coordinates are in um (DBox)."""
