# Configuration of the small test runs, which the datasheet holds to their name only
