import klayout.db as db

# KLayout prints an error raised inside a PCell and goes on with an empty
# variant, so each error is kept here for place() to raise again.
ERRORS = []


class JotalPCell(db.PCellDeclarationHelper):
    def produce_impl(self):
        try:
            self.produce_shapes()
        except Exception as error:
            ERRORS.append(error)
            raise
